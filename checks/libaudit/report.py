"""reports/liberty_audit.md (one section per file audited, rewritten by each run that audits
it) and the audit's listed misses: rows of reports/unmet.yaml whose figure is
`liberty audit: <file> <cell> <entry> <where>`."""
from __future__ import annotations

import datetime
import re
import subprocess
from pathlib import Path

from driverows import ROOT, unmet
from driverows.files import write_atomic

from .judge import SPEC, allowed, deviation, share

PREFIX = "liberty audit: "
TITLE = "# Independent Liberty audit"


def listed_misses(path=None) -> set[str]:
    """'<file name> <item key>' of every audit row on the unmet list; a row whose entries share
    one file and one cause names them all: `liberty audit: <file> <key>; <key>; ...`."""
    out = set()
    for r in unmet.load(path or unmet.UNMET_YAML):
        fig = " ".join(str(r["figure"]).split())
        if fig.startswith(PREFIX):
            name, keys = fig[len(PREFIX):].split(" ", 1)
            out |= {f"{name} {k.strip()}" for k in keys.split("; ")}
    return out


def _name(r, item):
    return " ".join(f"{r['file'].name} {item.key}".split())


def outcome(r, listed):
    """(past tolerance and not listed, listed but within tolerance or no longer compared,
    past tolerance and listed) as text lines, for the file and cells `r` audited."""
    tol_items = list(zip(r["items"], r["pass"]))
    names = {_name(r, i): ok for i, ok in tol_items}
    new = [_line(r, i) for i, ok in tol_items if not ok and _name(r, i) not in listed]
    held = [_line(r, i) for i, ok in tol_items if not ok and _name(r, i) in listed]
    mine = [n for n in listed if n.split()[0] == r["file"].name and n.split()[1] in r["cells"]]
    stale = [n for n in mine if names.get(n, True)]
    return new, stale, held


def _fmt(v):
    return f"{v:.5g}" if isinstance(v, float) else str(v)


def _line(r, i):
    return f"{_name(r, i)}: file {_fmt(i.lib)} {i.unit}, simulated {_fmt(i.sim)} {i.unit}".rstrip()


def _run_id():
    try:
        h = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                           check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (subprocess.CalledProcessError, FileNotFoundError):
        return "unknown (no git)"
    return h + (" with uncommitted changes" if dirty else "")


def section(r, spec, command, listed=frozenset()):
    tol = spec["tolerances"]
    rows = {}
    for it, ok in zip(r["items"], r["pass"]):
        rows.setdefault((it.entry, it.kind), []).append((it, ok))
    c = r["corner"]
    out = [f"## {r['file'].name}", "",
           f"- run: commit {_run_id()}; command `{command}`; {datetime.date.today().isoformat()}",
           f"- corner read from the file: models `{c['models']}`, {c['temp']:g} C, "
           + ", ".join(f"{k} {v:g} V" for k, v in c["supplies"].items()),
           f"- {len(r['cells'])} cells ({', '.join(r['cells'])}), {len(r['items'])} entries, "
           f"{r['decks']} ngspice decks, {r['seconds']:.0f} s"
           + (f"; listed cells not in this file: {len(r['absent'])}" if r["absent"] else ""), "",
           "| entry type | judged as | compared | largest deviation | of its tolerance | at | past tolerance |",
           "|---|---|---|---|---|---|---|"]
    for (entry, kind), got in sorted(rows.items()):
        worst, _ = max(got, key=lambda x: (share(x[0], tol), x[0].key))
        dev = deviation(worst)
        dev_txt = ("equal" if dev == 0 else "differs") if kind == "equal" else f"{dev:.4g} {worst.unit}".strip()
        sh = share(worst, tol)
        sh_txt = "-" if kind == "equal" else f"{sh:.2f}"
        fails = sum(not ok for _, ok in got)
        out.append(f"| {entry} | {kind} | {len(got)} | {dev_txt} | {sh_txt} | {worst.cell} {worst.where} | {fails} |"
                   .replace("\\", "\\\\"))
    past = [(it, ok) for it, ok in zip(r["items"], r["pass"]) if not ok]
    out += ["", "Past tolerance: " + ("none." if not past else f"{len(past)} (each must be a row of "
                                      "reports/unmet.yaml, or the run fails):"), ""]
    for it, _ in past:
        out.append(f"- {_line(r, it)} (allowed {allowed(it, tol):.4g})")
    return "\n".join(out).rstrip() + "\n"


def header(spec):
    tol = spec["tolerances"]
    t = ", ".join(f"{k} {v}" for k, v in tol.items() if v)
    return "\n".join([
        TITLE, "",
        "Each Liberty file's entries re-simulated by checks/libaudit, which imports nothing from "
        "driverows.characterise and no deck from char/: its own Liberty reader, its own stimulus (ideal "
        "linear ramps, full ramp = transition x derate / (upper - lower slew threshold)), its own measures "
        "on the raw waveforms (delay and slew thresholds read from each file's header), the same Magic "
        "extraction (parasitic caps) done afresh by the run, and the kit's model library "
        "(combined/sky130.lib.spice, the section the file's operating_conditions names, cut by the audit's "
        "own code to the g5v0d10v5 FETs; a test holds the cut equal to the whole library).",
        f"Tolerances (stated once, in `{SPEC.relative_to(ROOT)}`): {t}. 'of its tolerance' is the largest "
        "deviation over the allowed one (1.00 = at the limit). Cells: the list in the same file.", ""])


def write_report(results, path: Path, spec, command):
    """Rewrite the sections of the files in `results`, keep the others, sorted by file name."""
    listed = listed_misses()
    keep = {}
    if path.is_file():
        for part in re.split(r"(?m)^(?=## )", path.read_text())[1:]:
            keep[part.split("\n", 1)[0][3:].strip()] = part.rstrip() + "\n"
    for r in results:
        keep[r["file"].name] = section(r, spec, command, listed)
    write_atomic(path, header(spec) + "\n" + "\n".join(keep[k] for k in sorted(keep)))
