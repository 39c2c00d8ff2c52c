"""Extracted function check: the Magic extraction with parasitic caps, simulated in ngspice
at each corner through every input combination, must give the same logic values as the
cell's Verilog model run in iverilog on the same vectors, and every output must reach the
stated swing (>= 90 % of its supply for a 1, <= 10 % for a 0). A level shifter's input and
output swing at their own domain's supply (VPWR, or LVPWR, --lvpwr). Each run also records
the terminal stress of every device (driverows.stress) for the oxide check (checks/oxide.py).

A check that cannot run (a tool missing, exiting non-zero or printing nothing, a value it
printed that is not a number, a layout that is missing, empty or corrupt) is one error line
naming the tool or file, and exit 2.

Usage: python -m checks.function [--corners tt,ss] [--vdd 3.3] [--lvpwr 1.8] [cell ...]
       python -m checks.function CELL --gds LAYOUT.gds   (the cell's layout from another file)
"""
import argparse
import hashlib
import itertools
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import yaml

from driverows import DESIGN_DIR, NGSPICE_ONE_THREAD, ROOT, DriverowsError, finite, jobs, registry, tools
from driverows.tech import pdk_root

from driverows.netlist import subckt_ports

from . import gds_input
from .drc import WORK
from driverows import stress
from driverows.extract import sim_netlist
from driverows.characterise.models import deck_line
from driverows.characterise.runner import CACHE

VDD = 3.3
LVPWR = 1.8         # a level shifter's second supply (the 1.8 V domain)
CORNERS = {"tt": 25, "ss": 100, "ff": -40}   # corner -> temperature (C), as the Liberty names them
SWING_HI, SWING_LO = 0.9, 0.1      # of the output's supply: our cell specs' `swing` rows state the same
HOLD_NS = 20.0      # each vector is held this long; outputs are sampled at its end
EDGE_NS = 0.1
LOAD_FF = 10.0


SEQUENCES = ROOT / "tests" / "cases"


def level(v, v_out):
    """The logic level an output at `v` volts stands for on a supply of `v_out` volts: 1 at
    SWING_HI of the supply or above, 0 at SWING_LO of it or below, None between (neither, so
    it matches no model value)."""
    v, v_out = finite(v, "output level"), finite(v_out, "output supply")
    if v_out <= 0:
        raise DriverowsError(f"output supply {v_out} V is not positive")
    return 1 if v >= SWING_HI * v_out else 0 if v <= SWING_LO * v_out else None


def swing_row_problems(specs, cells):
    """[problem] for every cell of `cells` whose spec `swing` row ({cell: the spec mapping of its
    YAML}) is not the swing this check holds (SWING_HI, SWING_LO): the rows state the check's
    limit, so a row that differs states a limit nothing checks."""
    want = {"high_min_frac": SWING_HI, "low_max_frac": SWING_LO}
    out = []
    for cell in cells:
        row = (specs[cell] or {}).get("swing")
        if row != want:
            out.append(f"{cell}: swing row {row} is not the function check's {want}")
    return out


def check_supplies(vdd, lvpwr):
    """Refuse (DriverowsError) a VPWR or LVPWR that is not above 0 V and within its devices'
    rating (checks/oxide.py RATING: g5v0d10v5 for VPWR, 01v8 for the 1.8 V domain)."""
    from .oxide import RATING
    vdd, lvpwr = finite(vdd, "VPWR"), finite(lvpwr, "LVPWR")
    if not 0 < vdd <= RATING["g5v0d10v5"]:
        raise DriverowsError(f"--vdd {vdd} V outside (0, {RATING['g5v0d10v5']}] V, the g5v0d10v5 rating")
    if not 0 < lvpwr <= RATING["01v8"]:
        raise DriverowsError(f"--lvpwr {lvpwr} V outside (0, {RATING['01v8']}] V, the 1.8 V domain's rating")


def vectors(inputs, cell=None):
    """Every input combination, then back to the first so each output edge is driven; for
    a sequential cell, its stimulus sequence (tests/cases/<cell>_sequence.yaml), whose rows
    are compared step by step (cycle by cycle) with the Verilog model."""
    seq = SEQUENCES / f"{cell}_sequence.yaml"
    if cell and seq.exists():
        data = yaml.safe_load(seq.read_text())
        if list(data.get("inputs", [])) != list(inputs):
            raise DriverowsError(f"{seq.name}: inputs {data.get('inputs')} are not the cell's {list(inputs)}")
        return [tuple(int(b) for b in row) for row in data["steps"]]
    if cell and registry.load(cell).CELL.get("sequential"):
        raise DriverowsError(f"{cell} is sequential and has no stimulus {seq.name}")
    combos = list(itertools.product((0, 1), repeat=len(inputs)))
    return combos + [combos[0]]


def unknown_steps(cell):
    """How many leading steps of a cell's stimulus hold a state nothing has defined yet
    (`unknown_steps` in its sequence YAML: a flop without reset before its first clock edge).
    The model must give x there, and only there, for those steps to go uncompared."""
    seq = SEQUENCES / f"{cell}_sequence.yaml"
    return int((yaml.safe_load(seq.read_text()) or {}).get("unknown_steps", 0)) if seq.exists() else 0


def verilog_expect(cell, inputs, outputs, vecs, workdir):
    """Run the cell's .v in iverilog on the vectors; return one dict of outputs per vector."""
    tb = workdir / "tb.v"
    regs = "".join(f"  reg {i};\n" for i in inputs)
    wires = "".join(f"  wire {o};\n" for o in outputs)
    conns = ", ".join(f".{p}({p})" for p in list(inputs) + list(outputs))
    steps = []
    for v in vecs:
        steps.append(" ".join(f"{i} = 1'b{b};" for i, b in zip(inputs, v)) +
                     f" #{int(HOLD_NS)}; $display(\"V {' '.join('%b' for _ in outputs)}\", {', '.join(outputs)});")
    tb.write_text(f"`timescale 1ns/1ps\nmodule tb;\n{regs}{wires}  {cell} dut ({conns});\n"
                  f"  initial begin\n    " + "\n    ".join(steps) + "\n    $finish;\n  end\nendmodule\n")
    exe = workdir / "tb.vvp"
    tools.clear(exe)          # an earlier run's bench is never simulated as this one's
    code, log = tools.run(["iverilog", "-o", str(exe), str(tb), str(DESIGN_DIR / f"{cell}.v")], timeout=600)
    tools.expect("iverilog", code, log, workdir / "iverilog.log", f"{cell}.v", outputs=[exe], prints=False)
    code, out = tools.run(["vvp", "-n", str(exe)], timeout=600)
    tools.expect("vvp", code, out, workdir / "vvp.log", f"{cell}'s bench")
    rows = [line.split()[1:] for line in out.splitlines() if line.startswith("V ")]
    if len(rows) != len(vecs):
        raise DriverowsError(f"vvp on {cell}'s bench printed {len(rows)} of {len(vecs)} vectors "
                             f"(log {workdir / 'vvp.log'})")
    bad = [r for r in rows if len(r) != len(outputs) or any(b not in "01xz" for b in r)]
    if bad:
        raise DriverowsError(f"vvp on {cell}'s bench: unparsed vector 'V {' '.join(bad[0])}' "
                             f"(log {workdir / 'vvp.log'})")
    return [{o: (None if b in "xz" else int(b)) for o, b in zip(outputs, r)} for r in rows]


def levels(meta):
    """(input level, output level) in V: a level shifter's at its domains, else VPWR's."""
    ls = meta.get("level_shifter")
    if not ls:
        return VDD, VDD
    supply = {"VPWR": VDD, "LVPWR": LVPWR}
    return supply[ls["input"]], supply[ls["output"]]


def _pwl(bits, level=None):
    level = VDD if level is None else level
    pts, t = [], 0.0
    for k, b in enumerate(bits):
        if k == 0:
            pts.append(f"0 {level * b}")
        else:
            pts += [f"{t:.3f}n {level * bits[k - 1]}", f"{t + EDGE_NS:.3f}n {level * b}"]
        t += HOLD_NS
    return " ".join(pts)


def spice_bench(cell, netlist, ports, inputs, outputs, vecs, corner, v_in=None, full_models=False):
    # the kit's models cut to our devices (driverows.characterise.models): held equal to the
    # full library by test_07; it loads in 0.1 s instead of 3.5 s (full_models: the kit's whole
    # library, for a damaged netlist holding devices the cut leaves out)
    models = deck_line(corner, CACHE, full=full_models)
    lines = [f"* function check {cell} {corner}", models, f".include {netlist}",
             f".temp {CORNERS[corner]}", f"VPWR VPWR 0 {VDD}", "VGND VGND 0 0"]
    if "LVPWR" in ports:
        lines.append(f"VLVPWR LVPWR 0 {LVPWR}")
    for i, name in enumerate(inputs):
        lines.append(f"VIN{i} {name} 0 PWL({_pwl([v[i] for v in vecs], v_in)})")
    for o in outputs:
        lines.append(f"CL_{o} {o} 0 {LOAD_FF}f")
    node = {"VPB": "VPWR", "VNB": "VGND"}
    conns = [node.get(p, p) for p in ports]
    lines.append(f"XDUT {' '.join(conns)} {cell}")
    total = HOLD_NS * len(vecs)
    meas = []
    for k in range(len(vecs)):
        t = HOLD_NS * (k + 1) - 0.5
        for o in outputs:
            meas.append(f"meas tran v_{o}_{k} FIND v({o}) AT={t:.3f}n")
    lines += [".control", NGSPICE_ONE_THREAD, f"tran 0.02n {total:.1f}n", *meas,
              *stress.control_lines(netlist, cell, "xdut", conns), ".endc", ".end", ""]
    return "\n".join(lines)


def _simulate(deck, workdir, what):
    """ngspice on a deck of the check: (its output, its log). A non-zero exit or no output is an
    error line naming the deck and the log (what ngspice said stays in the log)."""
    log = deck.with_suffix(".log")
    tools.clear(log)
    code, out = tools.ngspice(deck.name, workdir, timeout=900)
    return tools.expect("ngspice", code, out, log, f"{deck} ({what})"), log


def run_corner(cell, netlist, ports, inputs, outputs, vecs, corner, workdir, v_in=None, full_models=False):
    """([{output: volts} per vector], {device: stress})"""
    deck = workdir / f"function_{corner}.spi"
    deck.write_text(spice_bench(cell, netlist, ports, inputs, outputs, vecs, corner, v_in, full_models))
    spinit = pdk_root() / "libs.tech" / "ngspice" / "spinit"
    if spinit.exists():
        shutil.copy(spinit, workdir / ".spiceinit")
    stdout, log = _simulate(deck, workdir, f"{cell} {corner}")
    vals = tools.printed(stdout, r"v_\w+", log, f"{cell} {corner}")
    tools.printed(stdout, r"st_\w+", log, f"{cell} {corner}")     # every stress line a number
    got = []
    for k in range(len(vecs)):
        row = {}
        for o in outputs:
            key = f"v_{o.lower()}_{k}"
            if key not in vals:
                raise DriverowsError(f"{cell} {corner}: ngspice printed no {key} (log {log})")
            row[o] = vals[key]
        got.append(row)
    try:
        return got, stress.parse(stdout, netlist, cell)
    except KeyError as exc:
        raise DriverowsError(f"{exc.args[0]} at {corner} (log {log})") from None


HIZ_R_OHM = 1000.0        # the external driver's resistance on a disabled tri-state output
HIZ_LEAK_A = 1e-9         # the supply current the disabled cell may draw (its spec row leakage_3v3_na: max 1 nA)


def hiz_check(cell, meta, netlist, ports, corner, workdir):
    """A tri-state cell disabled: an external driver (HIZ_R_OHM) holds the output low and high
    with the data inputs at each level, each state a DC operating point (the settled leakage,
    not a transient's tail); the output must follow the driver within 10 % of VPWR and the
    cell's VPWR current stay within HIZ_LEAK_A. Returns (ok, [problems], worst current A)."""
    ts = meta["three_state"]
    data = [p for p in meta["inputs"] if p != ts["enable"]]
    phases = [(d, ext) for d in (0, 1) for ext in (0, 1)]
    node = {"VPB": "VPWR", "VNB": "VGND"}
    lines = [f"* disabled tri-state check {cell} {corner}", deck_line(corner, CACHE), f".include {netlist}",
             f".temp {CORNERS[corner]}", f"VPWR VPWR 0 {VDD}", "VGND VGND 0 0",
             f"VEN {ts['enable']} 0 {VDD * (1 - ts['active'])}", "VEXT ext 0 0",
             f"REXT ext {ts['output']} {HIZ_R_OHM}", *[f"VD_{p} {p} 0 0" for p in data],
             f"XDUT {' '.join(node.get(p, p) for p in ports)} {cell}", ".control", NGSPICE_ONE_THREAD]
    for k, (d, ext) in enumerate(phases):
        lines += [*[f"alter VD_{p} dc={VDD * d}" for p in data], f"alter VEXT dc={VDD * ext}", "op",
                  f"let z_{k} = v({ts['output']})", f"let i_{k} = i(VPWR)", f"print z_{k} i_{k}"]
    lines += [".endc", ".end", ""]
    deck = workdir / f"hiz_{corner}.spi"
    deck.write_text("\n".join(lines))
    stdout, log = _simulate(deck, workdir, f"{cell} {corner} disabled")
    vals = {k.lower(): v for k, v in tools.printed(stdout, r"[zi]_\d+", log, f"{cell} {corner} disabled").items()}
    want = {f"{x}_{k}" for x in "zi" for k in range(len(phases))}
    if not want <= set(vals):
        raise DriverowsError(f"{cell} {corner}: the disabled-output check printed no "
                             f"{', '.join(sorted(want - set(vals)))} (log {log})")
    problems = hiz_problems(vals, phases, ts["output"], VDD)
    return not problems, problems, largest_current(vals, len(phases))


def largest_current(vals, n):
    """The largest |VPWR current| (A) over a disabled-output check's n states (reported per corner)."""
    return max(abs(vals[f"i_{k}"]) for k in range(n))


def rail_extremes(levels, v_out):
    """(lowest output that should read 1, highest that should read 0) over [(expected bit, volts)]:
    the cells report's 'min high' and 'max low' (v_out and 0 V where no such output was seen)."""
    return (min([v for e, v in levels if e == 1], default=v_out),
            max([v for e, v in levels if e == 0], default=0.0))


def hiz_verdict(z, i, ext, vdd):
    """(follows, within) of one disabled state: the output `z` (V) within SWING_LO x vdd of the
    level the external driver holds (ext 0: 0 V, 1: vdd), above or below it, and the cell's VPWR
    current |i| (A, either sign) within HIZ_LEAK_A."""
    z, i, vdd = finite(z, "disabled output"), finite(i, "VPWR current"), finite(vdd, "VPWR")
    if ext not in (0, 1):
        raise DriverowsError(f"driven level {ext!r} is neither 0 nor 1")
    return abs(z - vdd * ext) <= SWING_LO * vdd, abs(i) <= HIZ_LEAK_A


def hiz_problems(vals, phases, output, vdd):
    """[problem] over the disabled states `phases` [(data, driven)], their values
    vals {'z_<k>': V, 'i_<k>': A} (a missing one is an error)."""
    problems = []
    for k, (d, ext) in enumerate(phases):
        z, i = vals[f"z_{k}"], vals[f"i_{k}"]
        follows, within = hiz_verdict(z, i, ext, vdd)
        if not follows:
            problems.append(f"disabled, data {d}, driven to {ext}: {output} = {z:.3f} V")
        if not within:
            problems.append(f"disabled, data {d}, driven to {ext}: VPWR current {abs(i) * 1e9:.3f} nA")
    return problems


def check_cell(cell, corners=("tt", "ss"), netlist=None, tag=None, gds=None):
    """{'cell', 'corners': {corner: {'ok', 'mismatches', 'worst_hi', 'worst_lo'}}, 'ok', 'seconds'}
    of the cell's built layout, or of `gds` (a layout of the cell from another file)."""
    from driverows.build import cell_gds
    t0 = time.monotonic()
    meta = registry.load(cell).CELL if netlist is None else None
    return _check(cell, meta, corners, netlist, tag, t0, gds or cell_gds(cell))


def given_tag(cell, gds):
    """The work folder's name for a layout given on the command line: one per file, so a copy
    checked here never shares a folder with the built cell's run."""
    return f"{cell}.given.{hashlib.sha1(str(Path(gds).resolve()).encode()).hexdigest()[:8]}"


def _check(cell, meta, corners, netlist, tag, t0, gds, full_models=False):
    meta = meta or registry.load(cell).CELL
    v_in, v_out = levels(meta)
    inputs, outputs = list(meta["inputs"]), list(meta["outputs"])
    workdir = WORK / "function" / (tag or cell)
    workdir.mkdir(parents=True, exist_ok=True)
    if not netlist:     # Magic's outputs of an earlier run are never read as this run's
        tools.clear(*(workdir / f"{cell}{ext}" for ext in (".ext", ".lay.spice", ".sim.spice")))
    netlist = Path(netlist) if netlist else sim_netlist(gds, cell, workdir)
    ports = subckt_ports(netlist, cell)
    vecs = vectors(inputs, cell)
    expect = verilog_expect(cell, inputs, outputs, vecs, workdir)
    unknown = unknown_steps(cell)
    result = {"cell": tag or cell, "corners": {}, "vectors": len(vecs)}
    for corner in corners:
        got, stressed = run_corner(cell, netlist, ports, inputs, outputs, vecs, corner, workdir, v_in, full_models)
        mism, seen = [], []
        for k, (e, g) in enumerate(zip(expect, got)):
            for o in outputs:
                v = g[o]
                if e[o] is None and meta.get("three_state"):    # disabled: hiz_check drives it
                    continue
                if k < unknown:       # before a reset-less flop's first edge: the model holds x
                    if e[o] is not None:
                        mism.append(f"step {k} is declared unknown but the model defines {o} = {e[o]}")
                    continue
                seen.append((e[o], v))
                if level(v, v_out) != e[o]:
                    mism.append(f"vector {dict(zip(inputs, vecs[k]))}: {o} = {v:.3f} V, model says {e[o]}")
        if meta.get("three_state"):
            ok, problems, worst_i = hiz_check(cell, meta, netlist, ports, corner, workdir)
            mism += problems
        hi, lo = rail_extremes(seen, v_out)
        result["corners"][corner] = {"ok": not mism, "mismatches": mism, "worst_hi": hi, "worst_lo": lo,
                                     "stress": stressed, "supplies": (VDD, LVPWR),
                                     **({"hiz_current_a": worst_i} if meta.get("three_state") else {})}
    result["ok"] = all(c["ok"] for c in result["corners"].values())
    result["seconds"] = time.monotonic() - t0
    return result


def layouts(cells, given=None):
    """{cell: its layout}: the built one, or `given` for the one cell; each must pass the input
    guard (missing, empty, corrupt or shapeless is one error line naming the file) before any tool
    runs on it."""
    from driverows.build import cell_gds
    out = {}
    for c in cells:
        registry.load(c)
        out[c] = Path(given) if given else cell_gds(c)
        gds_input.read_gds(out[c], c)
    return out


def logic_cells():
    return [c for c in registry.cell_names() if registry.load(c).CELL.get("inputs")]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--corners", default="tt,ss")
    ap.add_argument("--vdd", default="3.3", help="supply in V (3.3, or 5.0 for the 5 V corners; at most 5.5, "
                                                 "the g5v0d10v5 rating)")
    ap.add_argument("--lvpwr", default="1.8", help="a level shifter's LVPWR in V (the 1.8 V domain: at most 1.98)")
    ap.add_argument("--gds", default=None, help="layout of the one CELL given (default: build/gds/CELL.gds)")
    args = ap.parse_args(argv)
    global VDD, LVPWR
    try:
        try:
            vdd, lvpwr = float(args.vdd), float(args.lvpwr)
        except ValueError:
            raise DriverowsError(f"--vdd '{args.vdd}' / --lvpwr '{args.lvpwr}' is not a number of volts") from None
        check_supplies(vdd, lvpwr)
        VDD, LVPWR = vdd, lvpwr
        corners = args.corners.split(",")
        bad = [c for c in corners if c not in CORNERS]
        if bad:
            raise DriverowsError(f"unknown corner '{bad[0]}' (known: {', '.join(CORNERS)})")
        cells = args.cells or logic_cells()
        if args.gds and len(args.cells) != 1:
            raise DriverowsError("--gds needs exactly one CELL")
        gds = layouts(cells, args.gds)
        tag = given_tag(cells[0], args.gds) if args.gds else None
        with ThreadPoolExecutor(max_workers=jobs()) as pool:
            results = list(pool.map(lambda c: check_cell(c, corners, tag=tag, gds=gds[c]), cells))
    except DriverowsError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    for r in results:
        for corner, c in r["corners"].items():
            print(f"{r['cell']:16s} {corner} {'pass' if c['ok'] else 'FAIL'}  "
                  f"min high {c['worst_hi']:.3f} V  max low {c['worst_lo']:.3f} V  {r['seconds']:.1f}s")
            for m in c["mismatches"]:
                print(f"    {m}")
    return 0 if all(r["ok"] for r in results) else 1


if __name__ == "__main__":
    sys.exit(main())
