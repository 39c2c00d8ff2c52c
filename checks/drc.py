"""DRC harness: three decks on every test layout (each cell between tap cells, and the
abutment array). A count of 0 in every deck is the pass mark; nothing is waived.

  magic   Magic 8.3 `drc style drc(full)` on the GDS read in a fresh process
  mr      the kit's KLayout sky130A_mr.drc with feol, beol, offgrid and floating_met on
  lydrc   the kit's KLayout sky130A.lydrc with FEOL switched on, in a run-time copy made
          outside the repository (the kit file hard-codes FEOL = false; it is the deck that
          codes the hvdifftap/hvpoly rules)

The between-taps layouts are placed, GAP apart, in one batch GDS and each deck runs once on
it; every marker is counted for the layout it falls on (see build_batch / attribute). Magic
checks the batch flattened: on a hierarchy, `drc listall why` also lists each subcell checked
alone, in that subcell's own coordinates (a layout's error landed on the layout at the batch
origin, and cells without their taps gave latch-up errors that are not there in context).
Other layouts (the abutment array, a routed block) run alone. Counts are markers: Magic's
error boxes merged per rule, KLayout's report items.

A deck that cannot run is an error (exit 2, one line naming the tool or file): a tool missing
from PATH or exiting non-zero, a Magic log without its result lines or with a line of ours it
cannot read, a KLayout report that is missing, empty, truncated, without its <items> section or
with a value it cannot parse, and a --report path it cannot write (checked before any deck).

Usage: python -m checks.drc [--jobs N] [--report reports/drc.md] [layout.gds ...]
"""
import argparse
import hashlib
import html
import os
import re
import sys
import tempfile
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from driverows import ROOT, DriverowsError, tools
from driverows.tech import pdk_root

from . import gds_input

CHECKS = ("magic", "mr", "lydrc")
# one scratch folder per checkout: worktrees of one user running checks side by side must not
# share run folders (two LVS runs of one cell in one folder overwrite each other's netlists)
WORK = Path(tempfile.gettempdir()) / f"driverows-{os.getuid()}" / \
    hashlib.sha1(str(ROOT.resolve()).encode()).hexdigest()[:8]


TOOLS = ("magic", "klayout")


def _run(cmd, cwd, timeout=900):
    return tools.run(cmd, cwd=cwd, merge=True, timeout=timeout)


def _last_line(out):
    """The last non-empty line of a tool's output, short: for a one-line error."""
    lines = [l.strip() for l in (out or "").splitlines() if l.strip()]
    return (lines[-1][:160] if lines else "no output")


def writable_report(path):
    """Refuse a report path that cannot be written, before any check runs (a check that ran
    every deck and then could not write its report crashed): a directory, a path under a
    file, or one the file system refuses (probed by opening the file, or a scratch file
    beside it). One line naming the path."""
    p = Path(path)
    if p.is_dir():
        raise DriverowsError(f"{p}: report path is a directory")
    parent = p.parent
    while not parent.exists() and parent != parent.parent:
        parent = parent.parent
    if not parent.is_dir():
        raise DriverowsError(f"{p}: cannot write the report ({parent} is not a directory)")
    try:
        if p.exists():
            with open(p, "a"):
                pass
        else:
            fd, probe = tempfile.mkstemp(dir=parent, prefix=".drvhv-write-probe-")
            os.close(fd)
            os.unlink(probe)
    except OSError as exc:
        raise DriverowsError(f"{p}: cannot write the report ({exc.strerror or exc})") from None


def _workdir(tag, check):
    d = WORK / "drc" / f"{tag}.{check}"
    d.mkdir(parents=True, exist_ok=True)
    return d


def _tag(paths):
    """One folder per layout set: damaged copies share names with the originals."""
    key = "\n".join(str(Path(p).resolve()) for p in paths)
    stem = Path(paths[0]).stem if len(paths) == 1 else f"batch{len(paths)}"
    return f"{stem}.{hashlib.sha1(key.encode()).hexdigest()[:8]}"


def top_cell(gds):
    """The one top cell of a GDS (guarded: missing, empty, corrupt or shapeless is an error)."""
    return gds_input.top_cell(gds)


# --- the batch -------------------------------------------------------------------------------
# Every between-taps layout is placed in one GDS, GAP apart, under one top cell, and each deck
# runs once on it. GAP is wider than the farthest-reaching rule (Magic's latch-up LU.2/LU.3:
# diffusion within 15 um of a tap), so no rule sees a neighbour: a layout that lost its tap
# cannot borrow one from the next layout. A marker belongs to the layout whose placed bounding
# box, grown by GAP/2, holds the whole marker; one that falls in no box is an error of the batch.
GAP = 20.0
ROW_LIMIT = 400.0     # um: start a new row of placements past this width
BATCH_TOP = "drvhv__drc_batch"


def batchable(gds):
    return Path(gds).stem.endswith("__between_taps")


def build_batch(layouts, out):
    """Write the batch GDS: every layout's cells renamed `b<i>_<name>` (copies of one cell in
    two layouts, e.g. a damaged tap beside the real one, stay distinct) and its top cell placed
    as one instance. Returns [(layout name, (x0, y0, x1, y1) grown by GAP/2)] in um."""
    import gdstk
    lib = gdstk.Library("drvhv_drc_batch", unit=1e-6, precision=1e-9)
    top = gdstk.Cell(BATCH_TOP)
    places, x, y, row_h = [], 0.0, 0.0, 0.0
    for i, gds in enumerate(layouts):
        name = top_cell(gds)            # the guard first: gdstk itself prints on bad input
        src = gdstk.read_gds(str(gds))
        if abs(src.unit - 1e-6) > 1e-12 or abs(src.precision - 1e-9) > 1e-15:
            raise gds_input.GdsInputError(f"{gds}: expected 1 um user units and 1 nm precision")
        cells = {c.name: c for c in src.cells}
        for c in src.cells:
            c.name = f"b{i:03d}_{c.name}"
            lib.add(c)
        (x0, y0), (x1, y1) = cells[name].bounding_box()
        w, h = x1 - x0, y1 - y0
        if x > 0 and x + w > ROW_LIMIT:
            x, y, row_h = 0.0, y + row_h + GAP, 0.0
        ox, oy = round(x - x0, 3), round(y - y0, 3)
        top.add(gdstk.Reference(cells[name], (ox, oy)))
        g = GAP / 2
        places.append((Path(gds).stem, (x0 + ox - g, y0 + oy - g, x1 + ox + g, y1 + oy + g)))
        x += round(w, 3) + GAP
        row_h = max(row_h, h)
    lib.add(top)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(f".{os.getpid()}.tmp")
    lib.write_gds(str(tmp))
    os.replace(tmp, out)
    return places


def attribute(markers, places):
    """{layout: {rule: n}} from [(rule, (x0, y0, x1, y1) um)]; a marker inside no grown box is
    counted under 'batch'."""
    out = {}
    for rule, (x0, y0, x1, y1) in markers:
        owner = "batch"
        for name, (bx0, by0, bx1, by1) in places:
            if bx0 <= x0 and by0 <= y0 and x1 <= bx1 and y1 <= by1:
                owner = name
                break
        per = out.setdefault(owner, {})
        per[rule] = per.get(rule, 0) + 1
    return out


# --- the decks: each returns [(rule, marker bbox in um of the top cell)] ----------------------
FLAT_TOP = "drvhv__drc_flat"
_MAGIC_LINE = {"DRVHV_COUNT": re.compile(r"^DRVHV_COUNT (\d+)$"),
               "DRVHV_SCALE": re.compile(r"^DRVHV_SCALE ([0-9.]+(?:[eE][-+]?\d+)?)$"),
               "DRVHV_BOX": re.compile(r"^DRVHV_BOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)\t(.*\S.*)$"),
               "DRVHV_END": re.compile(r"^DRVHV_END$")}


def magic_lines(out, what):
    """{tag: [match]} of the result lines our script prints. A line of ours that does not read,
    a count or scale line missing or given twice, or no end line is an error naming `what`."""
    found = {tag: [] for tag in _MAGIC_LINE}
    for line in out.splitlines():
        tag = line.split(" ", 1)[0].split("\t", 1)[0]
        if tag.startswith("DRVHV_"):
            m = _MAGIC_LINE.get(tag) and _MAGIC_LINE[tag].match(line.rstrip("\r"))
            if not m:
                raise DriverowsError(f"{what}: cannot read the line {line.strip()[:120]!r}")
            found[tag].append(m)
    for tag in ("DRVHV_COUNT", "DRVHV_SCALE", "DRVHV_END"):
        if len(found[tag]) != 1:
            raise DriverowsError(f"{what}: {len(found[tag])} {tag} lines, expected one (the run did not finish)")
    return found


def magic_drc(gds, top, d, flat=False):
    """Magic's drc(full) on `top` of `gds`. flat: on a flattened copy of it (the batch), so every
    error is found in context and listed in the top cell's coordinates."""
    script = d / "drc.tcl"
    log = d / "magic.out"
    log.unlink(missing_ok=True)
    flatten = f"flatten {FLAT_TOP}\nload {FLAT_TOP}\n" if flat else ""
    script.write_text(f"""gds read {Path(gds).resolve()}
load {top}
{flatten}select top cell
drc style drc(full)
drc check
drc catchup
set n [drc list count total]
puts "DRVHV_COUNT $n"
puts "DRVHV_SCALE [cif scale out]"
# `drc listall why` checks the hierarchy again (55 s of 140 s on a slice of the abutment array):
# asked only when there is something to list (a count it lists no box for is an error below)
if {{$n != 0}} {{ foreach {{why boxes}} [drc listall why] {{ foreach b $boxes {{ puts "DRVHV_BOX $b\t$why" }} }} }}
puts "DRVHV_END"
quit -noprompt
""")
    rc = str(pdk_root() / "libs.tech" / "magic" / "sky130A.magicrc")
    code, out = _run(["magic", "-dnull", "-noconsole", "-rcfile", rc, str(script)], d)
    log.write_text(out)
    what = f"magic DRC of {gds} (log {log})"
    if code:
        raise DriverowsError(f"{what}: magic exited {code} ({_last_line(out)})")
    found = magic_lines(out, what)
    count, scale = found["DRVHV_COUNT"][0], found["DRVHV_SCALE"][0]
    # `drc listall why` boxes are in Magic internal units (0.005 um after the kit's magicrc
    # with scaleFactor 2); `cif scale out` gives um per internal unit.
    # Magic lists one error as many tiles, and the tiling (and the repeats from subcells and
    # their interaction areas) depends on the surroundings: the boxes of one rule are merged,
    # touching ones joined, and each merged region is one marker.
    import klayout.db as db
    um = float(scale.group(1))
    per_rule = {}
    for m in found["DRVHV_BOX"]:
        per_rule.setdefault(m.group(5).strip(), db.Region()).insert(db.Box(*(int(v) for v in m.groups()[:4])))
    markers = []
    for rule, region in sorted(per_rule.items()):
        for poly in region.merged(0).each():
            b = poly.bbox()
            markers.append((rule, tuple(round(v * um, 4) for v in (b.left, b.bottom, b.right, b.top))))
    if int(count.group(1)) and not markers:
        markers.append((f"Magic counted {count.group(1)} errors but listed no box", None))
    return markers


def _cell_transforms(gds):
    """{cell name: [absolute klayout DCplxTrans into the top cell, one per instance path]}."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    out = {}

    def walk(cell, t):
        out.setdefault(cell.name, []).append(t)
        for inst in cell.each_inst():
            child = ly.cell(inst.cell_index)
            for tr in inst.dcell_inst.each_cplx_trans():
                walk(child, t * tr)
    walk(top, db.DCplxTrans())
    return out


def _lyrdb_refs(root):
    """{cell: [(parent, DCplxTrans)]} from a report's <cells> section: the fallback for a cell
    the deck made itself (a variant, 'name$1'), which the layout does not hold."""
    import klayout.db as db
    out = {}
    cells = root.find("cells")
    for c in (cells.findall("cell") if cells is not None else []):
        name = (c.findtext("name") or "").strip()
        variant = (c.findtext("variant") or "").strip()
        key = f"{name}${variant}" if variant else name
        for ref in c.iter("ref"):
            out.setdefault(key, []).append(((ref.findtext("parent") or "").strip(),
                                            db.DCplxTrans.from_s((ref.findtext("trans") or "").strip())))
    return out


def lyrdb_markers(report, gds):
    """[(category, bbox in um of the top cell)] of a KLayout report database, one per placement
    of each item: items sit in the cell that holds them (the decks run in deep mode) and are
    mapped into the top cell through every instance of that cell. An item without geometry, or
    in a cell that cannot be placed, is (category, None): the caller counts it as unplaced."""
    import klayout.db as db
    root = read_lyrdb(report)
    trans, refs = None, None
    markers = []
    for item in root.find("items").iter("item"):
        cat = (item.findtext("category") or "").strip().strip("'")
        cell = (item.findtext("cell") or "").strip()
        if not cat or not cell:
            raise DriverowsError(f"{report}: an item without its category or cell")
        box = None
        for v in item.iter("value"):
            b = _value_box(v.text or "", report)
            if b is not None:
                box = b if box is None else box + b
        if box is None:
            markers.append((f"{cat} (no geometry)", None))
            continue
        if trans is None:
            trans, refs = _cell_transforms(gds), _lyrdb_refs(root)

        def places(name, depth=0):
            if name in trans:
                return trans[name]
            if depth > 20:
                return []
            return [pt * t for parent, t in refs.get(name, []) for pt in places(parent, depth + 1)]
        images = [t * box for t in places(cell)]
        if not images:
            markers.append((f"{cat} (in cell {cell}, not placed)", None))
        for b in images:
            markers.append((cat, (round(b.left, 4), round(b.bottom, 4), round(b.right, 4), round(b.top, 4))))
    return markers


def read_lyrdb(report):
    """The root of a KLayout report database, checked: a missing, empty or truncated file, a
    root that is not a report database or one without its <items> section is an error naming
    the file (an <items> section removed must never read as 'no markers')."""
    import xml.etree.ElementTree as ET
    p = Path(report)
    if not p.is_file():
        raise DriverowsError(f"{p}: no report written")
    if p.stat().st_size == 0:
        raise DriverowsError(f"{p}: empty report (0 bytes)")
    try:
        root = ET.parse(p).getroot()
    except ET.ParseError as exc:
        raise DriverowsError(f"{p}: truncated or not XML ({exc})") from None
    if root.tag != "report-database":
        raise DriverowsError(f"{p}: not a KLayout report database (root <{root.tag}>)")
    for section in ("categories", "cells", "items"):
        if root.find(section) is None:
            raise DriverowsError(f"{p}: no <{section}> section")
    return root


def _value_box(text, report):
    """The bounding box (um) of one report value, or None for a value without geometry (a
    number or a text); a value KLayout cannot read is an error naming the report."""
    import klayout.db as db
    import klayout.rdb as rdb
    try:
        v = rdb.RdbItemValue.from_s(text.strip())
    except RuntimeError:
        raise DriverowsError(f"{report}: cannot read the value {text.strip()[:100]!r}") from None
    if v.is_box():
        return v.box()
    if v.is_polygon():
        return v.polygon().bbox()
    if v.is_edge():
        return v.edge().bbox()
    if v.is_edge_pair():
        return v.edge_pair().bbox()
    if v.is_path():
        return v.path().bbox()
    if v.is_text():
        p = v.text().position()
        return db.DBox(p, p)
    return None


def _klayout_deck(name, cmd, report, gds, d):
    """Run a KLayout deck that writes `report`: a non-zero exit or no report is an error."""
    log = d / f"{report.stem}.out"
    report.unlink(missing_ok=True)
    log.unlink(missing_ok=True)
    code, out = _run(cmd, d)
    log.write_text(out)
    if code:
        raise DriverowsError(f"{name} on {gds}: klayout exited {code} ({_last_line(out)}; log {log})")
    if not report.exists():
        raise DriverowsError(f"{name} on {gds}: klayout exited 0 but wrote no report {report} (log {log})")
    return lyrdb_markers(report, gds)


def mr_drc(gds, top, d):
    report = d / "mr.lyrdb"
    deck = pdk_root() / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"
    return _klayout_deck("sky130A_mr.drc", ["klayout", "-b", "-r", str(deck), "-rd", f"input={Path(gds).resolve()}",
                                            "-rd", f"top_cell={top}", "-rd", f"report={report}", "-rd", "feol=1",
                                            "-rd", "beol=1", "-rd", "offgrid=1", "-rd", "floating_met=1",
                                            "-rd", "thr=1"], report, gds, d)


_FEOL_DECK, _FEOL_LOCK = [], threading.Lock()


def lydrc_feol_copy():
    """Run-time copy of sky130A.lydrc with FEOL on, outside the repository (made once per
    process; callers running in threads get the same file)."""
    with _FEOL_LOCK:        # stages side by side (cells, blocks) ask at once: write it once
        return _feol_copy()


def _feol_copy():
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


def lydrc_drc(gds, top, d):
    report = d / "lydrc.lyrdb"
    deck = lydrc_feol_copy()
    return _klayout_deck("sky130A.lydrc (FEOL on)", ["klayout", "-b", "-r", str(deck), "-rd",
                                                     f"input={Path(gds).resolve()}", "-rd", f"report={report}"],
                         report, gds, d)


RUNNERS = {"magic": magic_drc, "mr": mr_drc, "lydrc": lydrc_drc}


def _results(check, counts, names):
    """Result rows for `names` (every one, 0 included) and for 'batch' when it holds markers."""
    rows = []
    for name in names + (["batch"] if "batch" in counts else []):
        per = counts.get(name, {})
        rows.append({"layout": name, "check": check, "count": sum(per.values()),
                     "detail": [f"{k} ({v})" for k, v in sorted(per.items())]})
    return rows


def _split_unplaced(markers):
    placed = [(r, b) for r, b in markers if b is not None]
    unplaced = {}
    for r, b in markers:
        if b is None:
            unplaced[r] = unplaced.get(r, 0) + 1
    return placed, unplaced


def run_check(gds, check):
    """One deck on one layout, alone: every marker is the layout's."""
    top = top_cell(gds)
    markers = RUNNERS[check](gds, top, _workdir(_tag([gds]), check))
    per = {}
    for rule, _ in markers:
        per[rule] = per.get(rule, 0) + 1
    return _results(check, {Path(gds).stem: per}, [Path(gds).stem])[0]


def run_batch(layouts, check, batch_gds, places):
    """One deck on the batch GDS; rows per placed layout and, for stray markers, 'batch'."""
    d = _workdir(Path(batch_gds).parent.name, check)
    markers = magic_drc(batch_gds, BATCH_TOP, d, flat=True) if check == "magic" else \
        RUNNERS[check](batch_gds, BATCH_TOP, d)
    placed, unplaced = _split_unplaced(markers)
    counts = attribute(placed, places)
    for rule, n in unplaced.items():
        counts.setdefault("batch", {})[rule] = counts.get("batch", {}).get(rule, 0) + n
    return _results(check, counts, [name for name, _ in places])


def run_all(layouts, jobs=None):
    """Every deck on every layout: the between-taps layouts in one batch GDS (each deck once),
    any other layout (the abutment array) on its own; all runs in parallel threads."""
    from driverows import jobs as default_jobs
    jobs = jobs or default_jobs()
    gone = tools.missing(TOOLS)
    if gone:
        raise DriverowsError(f"{', '.join(gone)}: not found on PATH (needed by checks/drc.py)")
    for g in layouts:
        top_cell(g)                     # guard every input before any tool starts
    batch = [g for g in layouts if batchable(g)]
    alone = [g for g in layouts if not batchable(g)]
    lydrc_feol_copy()
    tasks = [(run_check, (g, c)) for g in alone for c in CHECKS]
    if batch:
        d = WORK / "drc" / _tag(batch)
        batch_gds = d / f"{BATCH_TOP}.gds"
        places = build_batch(batch, batch_gds)
        tasks += [(run_batch, (batch, c, batch_gds, places)) for c in CHECKS]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        done = list(pool.map(lambda t: t[0](*t[1]), tasks))
    rows = []
    for r in done:
        rows += r if isinstance(r, list) else [r]
    order = {c: i for i, c in enumerate(CHECKS)}
    return sorted(rows, key=lambda r: (r["layout"] == "batch", r["layout"], order[r["check"]]))


def failures(results, checks=CHECKS):
    """The DRC verdict over result rows: ['layout/deck: n markers (detail)'] for every row with a
    marker; empty passes (our pass mark: 0 markers in every deck, nothing waived). A layout
    without a row of each deck, or a count that is not a whole number >= 0, is an error: a deck
    that did not run never passes."""
    seen, out = {}, []
    for r in results:
        n = r["count"]
        if isinstance(n, bool) or not isinstance(n, int) or n < 0:
            raise DriverowsError(f"DRC {r['layout']}/{r['check']}: count {n!r} is not a marker count")
        seen.setdefault(r["layout"], set()).add(r["check"])
        if n != 0:
            out.append(f"{r['layout']}/{r['check']}: {n} markers ({', '.join(r['detail'])})")
    if not seen:
        raise DriverowsError("DRC: no result rows")
    missing = [f"{lay}/{c}" for lay, decks in sorted(seen.items()) if lay != "batch" for c in checks
               if c not in decks]
    if missing:
        raise DriverowsError(f"DRC: no result of {', '.join(missing)}")
    return out


def write_report(results, path):
    rows = {}
    for r in results:
        rows.setdefault(r["layout"], {})[r["check"]] = r
    lines = ["# DRC report", "",
             "Markers per deck (0 passes). magic = Magic drc(full) (the boxes of `drc listall why`, "
             "merged per rule); mr = sky130A_mr.drc with feol/beol/offgrid/floating_met; "
             "lydrc = sky130A.lydrc with FEOL on (mr, lydrc: report items, one per placement of the "
             "cell that holds them). The between-taps layouts run as one "
             f"batch GDS, {GAP:g} um apart, each marker counted for the layout it falls on; the abutment "
             "array runs alone. Generated by `make drc`.", "",
             "| layout | magic | mr | lydrc |",
             "|---|---|---|---|"]
    for layout in sorted(rows, key=lambda n: (n == "batch", n)):
        r = rows[layout]
        counts = " | ".join(str(r[c]["count"]) if c in r else "-" for c in CHECKS)
        lines.append(f"| {layout} | {counts} |")
    bad = [r for r in results if r["count"]]
    if bad:
        lines += ["", "## Violations", ""]
        lines += [f"- {r['layout']} / {r['check']}: {', '.join(r['detail'])}" for r in bad]
    path = Path(path)
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(lines) + "\n")
    except OSError as exc:
        raise DriverowsError(f"{path}: cannot write the report ({exc.strerror or exc})") from None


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
        if args.report:
            writable_report(args.report)        # before the decks run, not after
        layouts = args.layouts or default_layouts()
        if not layouts:
            raise DriverowsError("no test layouts: run `make` first")
        results = run_all(layouts, args.jobs)
        bad = failures(results)
        if args.report:
            write_report(results, args.report)
    except DriverowsError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    for r in results:
        print(f"{r['layout']:40s} {r['check']:6s} {r['count']:4d}  {' '.join(r['detail'])}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
