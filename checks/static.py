"""DC/AC checks for the cells without inputs, on the Magic extraction with parasitic caps:

- tie cells: the output level while it carries the spec's load current (HI sources it to
  VGND, LO sinks it from VPWR) must stay within level_frac of its rail;
- decaps: small-signal capacitance VPWR-VGND at 3.3 V (AC, C = Im(I) / (2 pi f)) and the DC
  leakage current, against the spec's capacitance_ff min and leakage_na max.

A check that cannot run (a tool missing, exiting non-zero or printing nothing, a value it
printed that is not a number, a layout that is missing, empty or corrupt) is one error line
naming the tool or file, and exit 2.

Usage: python -m checks.static [--corners tt,ss] [cell ...]
       python -m checks.static CELL --gds LAYOUT.gds   (the cell's layout from another file)
"""
import argparse
import math
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import yaml

from driverows import DESIGN_DIR, NGSPICE_ONE_THREAD, DriverowsError, finite, jobs, registry, tools
from driverows.netlist import subckt_ports

from .drc import WORK
from .function import CORNERS, VDD, given_tag, layouts
from driverows.extract import sim_netlist
from driverows.characterise.models import deck_line
from driverows.characterise.runner import CACHE

FREQ_HZ = 1e6


def tie_ok(fn, v, frac, vdd=None):
    """A tie output at `v` volts while it carries its load: HI (fn '1') at frac x vdd or above,
    LO (fn '0') at (1 - frac) x vdd or below; frac is the spec's dc_level level_frac."""
    vdd = VDD if vdd is None else vdd
    v, frac, vdd = finite(v, "level"), finite(frac, "level_frac"), finite(vdd, "VPWR")
    if fn not in ("1", "0"):
        raise DriverowsError(f"tie function {fn!r} is neither '1' nor '0'")
    return v >= frac * vdd if fn == "1" else v <= (1 - frac) * vdd


def decap_problems(c_ff, leak_na, spec):
    """[problem] of a decap's capacitance (fF) against the spec's capacitance_ff min and its DC
    leakage (nA, either sign) against leakage_na max; a missing row is an error."""
    c_ff, leak_na = finite(c_ff, "capacitance"), finite(leak_na, "leakage")
    c_min = finite(spec["capacitance_ff"]["min"], "capacitance_ff min")
    leak_max = finite(spec["leakage_na"]["max"], "leakage_na max")
    out = []
    if not c_ff >= c_min:
        out.append(f"capacitance {c_ff:.3f} fF below {c_min} fF")
    if not abs(leak_na) <= leak_max:
        out.append(f"leakage {leak_na:.4g} nA beyond {leak_max} nA")
    return out


def static_cells():
    return [c for c in registry.cell_names()
            if hasattr(registry.load(c), "DEVICES") and not registry.load(c).CELL["inputs"]]


def _deck(cell, net, corner, body):
    # the kit's models cut to our devices (driverows.characterise.models): held equal to the
    # full library by test_07; it loads in 0.1 s instead of 3.5 s
    models = deck_line(corner, CACHE)
    node = {"VPB": "VPWR", "VNB": "VGND"}
    ports = " ".join(node.get(p, p) for p in subckt_ports(net, cell))
    return "\n".join([f"* static check {cell} {corner}", models, f".include {net}",
                      f".temp {CORNERS[corner]}", f"VGND VGND 0 0", f"XDUT {ports} {cell}", *body, ".end", ""])


def _ngspice(text, workdir, name):
    """Write the deck `name` and run ngspice on it: ({printed name: value}, its log file). A
    non-zero exit, no output, or a printed value that is not a number is one error line naming
    the deck and the log."""
    from driverows.characterise import models
    deck, log = workdir / name, (workdir / name).with_suffix(".log")
    tools.clear(log)
    deck.write_text(text)
    spinit = models.kit_library().parent.parent / "ngspice" / "spinit"
    if spinit.exists() and not (workdir / ".spiceinit").exists():
        shutil.copy(spinit, workdir / ".spiceinit")
    code, out = tools.ngspice(name, workdir)
    tools.expect("ngspice", code, out, log, str(deck))
    # the values the decks print: a tie's v(<output>), a decap's ci and ileak
    return tools.printed(out, r"v\(\w+\)|ci|ileak", log, str(deck)), log


def check_cell(cell, corners=("tt", "ss"), gds=None, tag=None):
    from driverows.build import cell_gds
    t0 = time.monotonic()
    meta = registry.load(cell).CELL
    spec = yaml.safe_load((DESIGN_DIR / f"{cell}.yaml").read_text())["spec"]
    workdir = WORK / "static" / (tag or cell)
    workdir.mkdir(parents=True, exist_ok=True)
    # Magic's outputs of an earlier run are never read as this run's
    tools.clear(*(workdir / f"{cell}{ext}" for ext in (".ext", ".lay.spice", ".sim.spice")))
    net = sim_netlist(gds or cell_gds(cell), cell, workdir)
    out = {"cell": tag or cell, "corners": {}}
    for corner in corners:
        if meta["outputs"]:
            (o, fn), = meta["outputs"].items()
            amps = spec["dc_level"]["load_ua"] * 1e-6
            frac = spec["dc_level"]["level_frac"]
            # HI sources the load current into VGND; LO sinks it from VPWR
            load = f"ILOAD {o} 0 {amps}" if fn == "1" else f"ILOAD 0 {o} {amps}"
            vals, log = _ngspice(_deck(cell, net, corner, [f"VPWR VPWR 0 {VDD}", load, ".control", NGSPICE_ONE_THREAD, "op",
                                                           f"print v({o})", ".endc"]), workdir, f"dc_{corner}.spi")
            v = vals.get(f"v({o.lower()})")
            if v is None:
                raise DriverowsError(f"{cell} {corner}: ngspice printed no v({o.lower()}) (log {log})")
            ok = tie_ok(fn, v, frac, VDD)
            out["corners"][corner] = {"ok": ok, "level_v": v, "load_ua": amps * 1e6}
        else:
            body = [f"VPWR VPWR 0 DC {VDD} AC 1", ".control", NGSPICE_ONE_THREAD, f"ac lin 1 {FREQ_HZ} {FREQ_HZ}",
                    "let ci = -imag(i(VPWR))", "print ci", "op", "let ileak = -i(VPWR)", "print ileak", ".endc"]
            vals, log = _ngspice(_deck(cell, net, corner, body), workdir, f"ac_{corner}.spi")
            gone = [k for k in ("ci", "ileak") if k not in vals]
            if gone:
                raise DriverowsError(f"{cell} {corner}: ngspice printed no {' or '.join(gone)} (log {log})")
            c_ff = vals["ci"] / (2 * math.pi * FREQ_HZ) * 1e15
            leak_na = vals["ileak"] * 1e9
            ok = not decap_problems(c_ff, leak_na, spec)
            out["corners"][corner] = {"ok": ok, "capacitance_ff": c_ff, "leakage_na": leak_na}
    out["ok"] = all(c["ok"] for c in out["corners"].values())
    out["seconds"] = time.monotonic() - t0
    return out


def describe(corner_result):
    c = corner_result
    if "level_v" in c:
        return f"{c['level_v']:.3f} V at {c['load_ua']:g} uA"
    return f"{c['capacitance_ff']:.1f} fF, leakage {c['leakage_na']:.3g} nA"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--corners", default="tt,ss")
    ap.add_argument("--gds", default=None, help="layout of the one CELL given (default: build/gds/CELL.gds)")
    args = ap.parse_args(argv)
    try:
        cells = args.cells or static_cells()
        if args.gds and len(args.cells) != 1:
            raise DriverowsError("--gds needs exactly one CELL")
        bad = [c for c in args.corners.split(",") if c not in CORNERS]
        if bad:
            raise DriverowsError(f"unknown corner '{bad[0]}' (known: {', '.join(CORNERS)})")
        others = [c for c in cells if c not in static_cells()]
        if others:
            raise DriverowsError(f"{others[0]} is not a tie or decap cell (the static check's cells: "
                                 f"{', '.join(static_cells())})")
        gds = layouts(cells, args.gds)
        tag = given_tag(cells[0], args.gds) if args.gds else None
        with ThreadPoolExecutor(max_workers=jobs()) as pool:
            results = list(pool.map(lambda c: check_cell(c, tuple(args.corners.split(",")), gds=gds[c], tag=tag),
                                    cells))
    except DriverowsError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    for r in results:
        for corner, c in r["corners"].items():
            print(f"{r['cell']:16s} {corner} {'pass' if c['ok'] else 'FAIL'}  {describe(c)}  {r['seconds']:.1f}s")
    return 0 if all(r["ok"] for r in results) else 1


if __name__ == "__main__":
    sys.exit(main())
