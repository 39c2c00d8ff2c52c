"""DRC harness: three decks on every test layout (each cell between tap cells, and the
abutment array). A count of 0 in every deck is the pass mark; nothing is waived.

  magic   Magic 8.3 `drc style drc(full)` on the GDS read in a fresh process
  mr      the kit's KLayout sky130A_mr.drc with feol, beol, offgrid and floating_met on
  lydrc   the kit's KLayout sky130A.lydrc with FEOL switched on, in a run-time copy made
          outside the repository (the kit file hard-codes FEOL = false; it is the deck that
          codes the hvdifftap/hvpoly rules)

Usage: python -m checks.drc [--jobs N] [--report reports/drc.md] [layout.gds ...]
"""
import argparse
import html
import os
import re
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from driverows import ROOT, DriverowsError
from driverows.tech import pdk_root

CHECKS = ("magic", "mr", "lydrc")
WORK = Path(tempfile.gettempdir()) / f"driverows-{os.getuid()}"


def _run(cmd, cwd, timeout=900):
    proc = subprocess.run(cmd, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, stdin=subprocess.DEVNULL, timeout=timeout)
    return proc.returncode, proc.stdout


def _workdir(gds, check):
    import hashlib  # one folder per layout path: damaged copies share names with the originals
    tag = hashlib.sha1(str(Path(gds).resolve()).encode()).hexdigest()[:8]
    d = WORK / "drc" / f"{Path(gds).stem}.{tag}.{check}"
    d.mkdir(parents=True, exist_ok=True)
    return d


def top_cell(gds):
    """The one top cell of a GDS: our test layouts have exactly one."""
    import gdstk
    lib = gdstk.read_gds(str(gds))
    tops = [c.name for c in lib.top_level()]
    if len(tops) != 1:
        raise DriverowsError(f"{gds}: expected one top cell, found {tops}")
    return tops[0]


def magic_drc(gds, top):
    d = _workdir(gds, "magic")
    script = d / "drc.tcl"
    script.write_text(f"""gds read {Path(gds).resolve()}
load {top}
select top cell
drc style drc(full)
drc check
drc catchup
puts "DRVHV_COUNT [drc list count total]"
foreach {{why boxes}} [drc listall why] {{ puts "DRVHV_WHY $why ([llength $boxes])" }}
quit -noprompt
""")
    rc = str(pdk_root() / "libs.tech" / "magic" / "sky130A.magicrc")
    code, out = _run(["magic", "-dnull", "-noconsole", "-rcfile", rc, str(script)], d)
    m = re.search(r"DRVHV_COUNT (\d+)", out)
    if not m:
        raise DriverowsError(f"magic DRC of {gds} gave no count (exit {code}):\n{out[-2000:]}")
    why = re.findall(r"DRVHV_WHY (.*)", out)
    return int(m.group(1)), why


def _lyrdb_items(report):
    text = Path(report).read_text()
    items = re.findall(r"<item>.*?<category>'?([^<']*)'?</category>", text, re.S)
    counts = {}
    for cat in items:
        counts[cat] = counts.get(cat, 0) + 1
    return sum(counts.values()), [f"{k} ({v})" for k, v in sorted(counts.items())]


def mr_drc(gds, top):
    d = _workdir(gds, "mr")
    report = d / "mr.lyrdb"
    report.unlink(missing_ok=True)
    deck = pdk_root() / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"
    code, out = _run(["klayout", "-b", "-r", str(deck), "-rd", f"input={Path(gds).resolve()}",
                      "-rd", f"top_cell={top}", "-rd", f"report={report}", "-rd", "feol=1",
                      "-rd", "beol=1", "-rd", "offgrid=1", "-rd", "floating_met=1",
                      "-rd", "thr=1"], d)
    if code or not report.exists():
        raise DriverowsError(f"sky130A_mr.drc on {gds} failed (exit {code}):\n{out[-2000:]}")
    return _lyrdb_items(report)


_FEOL_DECK = []


def lydrc_feol_copy():
    """Run-time copy of sky130A.lydrc with FEOL on, outside the repository (made once per
    process; callers running in threads get the same file)."""
    if _FEOL_DECK:
        return _FEOL_DECK[0]
    src = pdk_root() / "libs.tech" / "klayout" / "drc" / "sky130A.lydrc"
    text = html.unescape(re.search(r"<text>(.*)</text>", src.read_text(), re.S).group(1))
    text, n = re.subn(r"^FEOL\s*=\s*false", "FEOL = true", text, count=1, flags=re.M)
    if n != 1:
        raise DriverowsError(f"{src}: could not find the FEOL switch to turn on")
    text = re.sub(r"^threads\(\d+\)", "threads(1)", text, flags=re.M)
    dest = WORK / "sky130A_feol.drc"
    dest.parent.mkdir(parents=True, exist_ok=True)
    tmp = dest.with_suffix(f".{os.getpid()}.tmp")
    tmp.write_text(text)
    os.replace(tmp, dest)
    _FEOL_DECK.append(dest)
    return dest


def lydrc_drc(gds, top):
    d = _workdir(gds, "lydrc")
    report = d / "lydrc.lyrdb"
    report.unlink(missing_ok=True)
    deck = lydrc_feol_copy()
    code, out = _run(["klayout", "-b", "-r", str(deck), "-rd", f"input={Path(gds).resolve()}",
                      "-rd", f"report={report}"], d)
    if code or not report.exists():
        raise DriverowsError(f"sky130A.lydrc (FEOL on) on {gds} failed (exit {code}):\n{out[-2000:]}")
    return _lyrdb_items(report)


RUNNERS = {"magic": magic_drc, "mr": mr_drc, "lydrc": lydrc_drc}


def run_check(gds, check):
    t0 = time.monotonic()
    count, detail = RUNNERS[check](gds, top_cell(gds))
    return {"layout": Path(gds).stem, "check": check, "count": count, "detail": detail,
            "seconds": time.monotonic() - t0}


def run_all(layouts, jobs=None):
    """Every deck on every layout, in parallel (each job is its own tool process)."""
    from driverows import jobs as default_jobs
    jobs = jobs or default_jobs()
    tasks = [(g, c) for g in layouts for c in CHECKS]
    lydrc_feol_copy()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(lambda t: run_check(*t), tasks))


def write_report(results, path):
    rows = {}
    for r in results:
        rows.setdefault(r["layout"], {})[r["check"]] = r
    lines = ["# DRC report", "",
             "Counts of violations per deck (0 passes). magic = Magic drc(full); "
             "mr = sky130A_mr.drc with feol/beol/offgrid/floating_met; "
             "lydrc = sky130A.lydrc with FEOL on. Generated by `make drc`.", "",
             "| layout | magic | mr | lydrc | seconds (magic / mr / lydrc) |",
             "|---|---|---|---|---|"]
    for layout in sorted(rows):
        r = rows[layout]
        counts = " | ".join(str(r[c]["count"]) if c in r else "-" for c in CHECKS)
        secs = " / ".join(f"{r[c]['seconds']:.1f}" if c in r else "-" for c in CHECKS)
        lines.append(f"| {layout} | {counts} | {secs} |")
    bad = [r for r in results if r["count"]]
    if bad:
        lines += ["", "## Violations", ""]
        lines += [f"- {r['layout']} / {r['check']}: {', '.join(r['detail'])}" for r in bad]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def default_layouts():
    """Library test layouts (build/test) and FET primitive test structures (build/prim)."""
    return sorted(str(p) for p in (ROOT / "build" / "test").glob("*.gds")) + \
        sorted(str(p) for p in (ROOT / "build" / "prim").glob("*__between_taps.gds"))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("layouts", nargs="*", help="GDS files (default: build/test/*.gds)")
    ap.add_argument("--jobs", type=int, default=None)
    ap.add_argument("--report", default=None, help="write a Markdown report here")
    args = ap.parse_args(argv)
    try:
        layouts = args.layouts or default_layouts()
        if not layouts:
            raise DriverowsError("no test layouts: run `make` first")
        results = run_all(layouts, args.jobs)
    except DriverowsError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    if args.report:
        write_report(results, args.report)
    for r in results:
        print(f"{r['layout']:40s} {r['check']:6s} {r['count']:4d}  {r['seconds']:6.1f}s  {' '.join(r['detail'])}")
    return 1 if any(r["count"] for r in results) else 0


if __name__ == "__main__":
    sys.exit(main())
