"""Peer characteriser side by side with ours: CharLib (PyPI) and driverows on drvhv_inv_1,
tt_025C_3v30, the same extracted netlist, model file, axes and thresholds. Both runs are timed
cold (ours with no_sha, CharLib has no cache). Writes reports/char_peer.md.

Usage (make peer-bench): python bench/peer_char.py --peer-python build/peer-venv/bin/python
       [--reuse-peer]   re-read the last CharLib Liberty instead of running CharLib again
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from driverows import NGSPICE_ONE_THREAD, ROOT, registry  # noqa: E402
from driverows.characterise import models, runner  # noqa: E402
from driverows.characterise.combinational import arcs, run_arc  # noqa: E402
from driverows.tech import pdk_root  # noqa: E402

CELL, CORNER = "drvhv_inv_1", "tt_025C_3v30"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
WORK = ROOT / "build" / "peer" / "charlib"
REPORT = ROOT / "reports" / "char_peer.md"
SINGLE_CORE = {"OMP_NUM_THREADS": "1", "OMP_WAIT_POLICY": "PASSIVE"}


def ours(netlist):
    """Our characterisation of the cell's one arc, simulated afresh (no_sha):
    ({table: [ns, 49 values slew-major]}, seconds). The only coupling to driverows.characterise."""
    arc, = arcs(registry.load(CELL).CELL)
    t0 = time.monotonic()
    res = run_arc(CELL, CORNER, arc, netlist, {"no_sha": True})
    wall = time.monotonic() - t0
    neg = res["sense"] == "negative_unate"   # input rise -> output fall
    names = {"d_in_rise": "cell_fall" if neg else "cell_rise", "d_in_fall": "cell_rise" if neg else "cell_fall",
             "s_in_rise": "fall_transition" if neg else "rise_transition",
             "s_in_fall": "rise_transition" if neg else "fall_transition"}
    n_s, n_l = len(res["slews"]), len(res["loads"])
    out = {t: [] for t in TABLES}
    for i in range(n_s):
        for j in range(n_l):
            for k, t in names.items():
                out[t].append(res["values"][(i, j)][k] * 1e9)
    return out, wall


def peer_setup(netlist, slews, loads, vdd, temp, model):
    """CharLib's config folder, run-time copies only (build/, outside git)."""
    if WORK.exists():
        shutil.rmtree(WORK)
    (WORK / "cfg").mkdir(parents=True)
    spinit = pdk_root() / "libs.tech" / "ngspice" / "spinit"
    # libngspice reads ./.spiceinit as ngspice -b does; ngspice ignores OMP_NUM_THREADS, so the
    # peer's one thread is set here, as every deck of ours sets it in its .control block
    (WORK / ".spiceinit").write_text(spinit.read_text() + f"\n{NGSPICE_ONE_THREAD}\n")
    # CharLib wires only the ports named vdd/vss and the arc's pins; any other port (our VPB/VNB)
    # goes to one floating node. A wrapper ties the wells to the rails as our bench does.
    (WORK / "wrap.spice").write_text(
        "* run-time wrapper: wells tied to the rails (CharLib floats the ports it does not know)\n"
        f".include {netlist}\n.subckt {CELL.upper()}_W VGND VPWR A Y\n"
        f"XC VGND VPWR A Y VPWR VGND {CELL}\n.ends\n")
    ramps = [round(s / (runner.SLEW_HI - runner.SLEW_LO), 7) for s in slews]
    cfg = f"""# CharLib config written by bench/peer_char.py
settings:
  lib_name: peer
  results_dir: results
  simulator: ngspice-shared
  units: {{time: ns, voltage: V, current: uA, pulling_resistance: kOhm, capacitive_load: pF, energy: fJ, leakage_power: nW}}
  named_nodes:
    vdd: {{name: VPWR, voltage: {vdd}}}
    vss: {{name: VGND, voltage: 0}}
  logic_thresholds: {{low: {runner.SLEW_LO}, high: {runner.SLEW_HI}, high_to_low: 0.5, low_to_high: 0.5}}
  temperature: {temp}
  cell_defaults:
    models: [{pdk_root() / 'libs.tech' / 'combined' / 'sky130.lib.spice'} {model}]
    # CharLib's slew is the full 0-100 % input ramp: ours (20-80 %) / 0.6, as in char/comb_arc.spi
    slews: {ramps}
    loads: {loads}
    simulation_timestep: {runner.TSTEP_NS}
cells:
  {CELL.upper()}_W:
    netlist: {WORK / 'wrap.spice'}
    inputs: [A]
    outputs: [Y]
    functions: [Y=!A]
"""
    (WORK / "cfg" / "lib.yml").write_text(cfg)
    return ramps


def peer_run(python):
    t0 = time.monotonic()
    with open(WORK / "charlib.log", "w") as log:
        rc = subprocess.run([python, str(ROOT / "bench" / "peer_charlib.py"), "run", "cfg"], cwd=WORK,
                            stdout=log, stderr=subprocess.STDOUT, env={**os.environ, **SINGLE_CORE}).returncode
    wall = time.monotonic() - t0
    if rc:
        tail = (WORK / "charlib.log").read_text()[-1500:]
        raise SystemExit(f"CharLib failed (rc {rc}), see {WORK / 'charlib.log'}:\n{tail}")
    return wall


def parse_lib(path):
    text = Path(path).read_text()
    out = {}
    for m in re.finditer(r"\b(cell_rise|cell_fall|rise_transition|fall_transition)\s*\([^)]*\)\s*\{(.*?)\}",
                         text, re.S):
        body = m.group(2)
        vals = re.search(r"values\s*\((.*?)\);", body, re.S).group(1)
        out[m.group(1)] = [float(v) for v in re.findall(r"[-+]?[0-9.]+(?:[eE][-+]?\d+)?", vals)]
    cap = re.search(r"pin\s*\(A\)\s*\{[^}]*?\bcapacitance\s*:\s*([0-9.eE+-]+)", text, re.S)
    return out, float(cap.group(1)) if cap else None


def our_pin_cap():
    """Pin A capacitance of the cell in the committed Liberty (pF), for the aside only."""
    lib = ROOT / "lib" / f"drvhv__{CORNER}.lib"
    if not lib.exists():
        return None
    text = lib.read_text()
    cell = text[text.find(f"cell ({CELL})"):]
    m = re.search(r"pin\s*\(A\)\s*\{[^}]*?\bcapacitance\s*:\s*([0-9.eE+-]+)", cell, re.S)
    return float(m.group(1)) if m else None


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--peer-python", default=str(ROOT / "build" / "peer-venv" / "bin" / "python"))
    ap.add_argument("--reuse-peer", action="store_true")
    args = ap.parse_args(argv)
    args.peer_python = str(Path(args.peer_python).absolute())   # CharLib runs in WORK
    os.environ.update(SINGLE_CORE)
    c = runner.corner(CORNER)
    net = runner.netlist(CELL)
    slews, loads = runner.axes(runner.drive(CELL))

    mine, t_ours = ours(net)
    print(f"ours: {t_ours:.1f} s")
    peer_lib = WORK / "results" / "peer.lib"
    if args.reuse_peer and peer_lib.exists():
        t_peer = float((WORK / "wall_s").read_text())
        peer_when = time.strftime("%F %H:%M", time.localtime((WORK / "wall_s").stat().st_mtime))
        ramps = [round(s / (runner.SLEW_HI - runner.SLEW_LO), 7) for s in slews]
    else:
        ramps = peer_setup(net, slews, loads, c["vdd"], c["temp"], c["model"])
        t_peer = peer_run(args.peer_python)
        (WORK / "wall_s").write_text(f"{t_peer:.1f}\n")
        peer_when = None
    print(f"CharLib: {t_peer:.1f} s")
    theirs, peer_cap = parse_lib(peer_lib)
    ver = subprocess.run([args.peer_python, "-c", "import importlib.metadata as m; "
                          "print(m.version('charlib'), m.version('PySpice'))"],
                         capture_output=True, text=True).stdout.split()
    ng = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True).stdout.strip() or "no git"
    dirty = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    ours_models = models.deck_line(c["model"], runner.CACHE)
    ng = re.search(r"ngspice-(\S+)", ng).group(1) if "ngspice-" in ng else "?"

    rows, worst = [], []
    for t in TABLES:
        a, b = mine[t], theirs.get(t, [])
        if len(b) != len(a):
            raise SystemExit(f"{t}: CharLib gave {len(b)} values, ours {len(a)}")
        rel = [abs(y - x) / x for x, y in zip(a, b)]
        k = max(range(len(rel)), key=rel.__getitem__)
        i, j = divmod(k, len(loads))
        bias = sum((y - x) / x for x, y in zip(a, b)) / len(a)
        rows.append(f"| {t} | {100 * max(rel):.2f} % | {100 * sum(rel) / len(rel):.2f} % | {100 * bias:+.2f} % | "
                    f"{slews[i]} ns / {loads[j] * 1000:g} fF: {a[k] * 1000:.1f} vs {b[k] * 1000:.1f} ps |")
    our_cap = our_pin_cap()
    load_ff = ", ".join(f"{x * 1000:g}" for x in loads)
    lines = [
        "# Peer characteriser", "",
        f"Generated by `make peer-bench` (`bench/peer_char.py`) at {commit}{' with local changes' if dirty else ''}, "
        f"{time.strftime('%Y-%m-%d')}. The CharLib run of drvhv_inv_1 next to ours, "
        "same extracted netlist (`driverows.characterise.runner.netlist`, Magic with parasitic caps, fingers merged), "
        f"same corner ({c['model']} models), same {len(slews)} x {len(loads)} table points. Model files differ: "
        f"CharLib reads the kit's whole `combined/sky130.lib.spice` ({c['model']} section); ours reads the run-time "
        "cut of it that holds only the g5v0d10v5 subcircuits and every parameter "
        f"(`driverows.characterise.models`, `{Path(ours_models.split()[-1]).name}` in the cache), "
        "which test_07 holds to the full library (identical measured values on a sample of arcs).", "",
        "## Peer characteriser", "",
        f"Peer: **CharLib {ver[0] if ver else '?'}** (PyPI), with PyPI PySpice {ver[1] if len(ver) > 1 else '?'} "
        f"driving libngspice (ngspice-{ng}, the same build as our `ngspice`), in its own venv "
        "(`make peer-venv` -> build/peer-venv, pins in `bench/peer-requirements.txt`). "
        "lctime was the first choice: PyPI answers `403 Forbidden` for it (`pip install lctime`: "
        "\"No matching distribution found\"), so it was not used.", "",
        "How CharLib was configured (config written at run time to build/peer/charlib/cfg/lib.yml):", "",
        f"- models: `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice {c['model']}`; the kit's "
        "`spinit` copied to `.spiceinit` in its working folder, as for our runs;",
        f"- supply: `named_nodes` vdd = VPWR at {c['vdd']} V, vss = VGND at 0 V; temperature {c['temp']} C "
        "(CharLib writes `.options TEMP TNOM`; ours `.temp`);",
        "- wells: CharLib connects only vdd/vss and the arc's pins and joins every other port to one "
        "floating node, so VPB/VNB would float together; a run-time wrapper subcircuit "
        f"`{CELL.upper()}_W (VGND VPWR A Y)` includes our netlist unchanged and ties VPB = VPWR, VNB = VGND;",
        f"- thresholds: delay 50 % / 50 %, transitions {int(100 * runner.SLEW_LO)}-{int(100 * runner.SLEW_HI)} %;",
        f"- input transition: CharLib's `slews` is the full 0-100 % ramp, so it was given ours / 0.6 "
        f"({', '.join(f'{r:g}' for r in ramps)} ns), the ramp our bench applies for the same 20-80 % "
        f"transition; loads {load_ff} fF (given in pF);",
        f"- `simulation_timestep` {runner.TSTEP_NS} ns (our tstep); its own window is 10 000 x the ramp with "
        "`autostop` (plenty at 3.3 V), and its own `trtol=1` (ours: ngspice default 7);",
        "- two shims around PySpice's simulator (`bench/peer_charlib.py`), CharLib's flow, testbenches and "
        "measures otherwise its own (`charlib run`, no `--multithreaded`): (1) CharLib reads its `.meas` "
        "results from the analysis object, which only the PySpice fork named in its README (a git "
        "install, not on PyPI) fills in; with PyPI PySpice 1.5 every trial ends in "
        "`IndexError: prop_in_out` although ngspice printed the values, so the shim copies ngspice's "
        "printed measurements into the result; (2) in one libngspice instance each further circuit load "
        "of a deck reading the combined models took longer than the last (10, 33, 56, 89 s for four "
        "loads, with or without `remcirc`): the first full run managed 6 trials in 12 minutes. Each "
        "simulation now runs in a forked child of a process that has loaded no circuit (~10 s each).", "",
        "The earlier trial's `.meas ... out of interval` was not reproduced here (its config was not "
        "kept); CharLib's `named_nodes` voltages default to 0 V, which puts every measure threshold at "
        "0 V, one way to get it. Its window (10 000 x the ramp, autostop) is ample at 3.3 V.", "",
        "### Wall time (cold)", "",
        "| characteriser | what runs | wall |", "|---|---|---|",
        f"| ours (`run_arc`, no_sha) | one ngspice process per table row, {len(slews) * len(loads)} "
        f"points x both edges in one transient each | **{t_ours:.1f} s** |",
        f"| CharLib {ver[0] if ver else ''} | {2 * len(slews) * len(loads)} transients (one per point and "
        f"output edge) + 1 AC for pin capacitance, models re-read for every one (forked child each) | **{t_peer:.1f} s** |",
        "", f"Ratio {t_peer / t_ours:.0f}x. Both with one ngspice thread: ours by `{NGSPICE_ONE_THREAD}` in every "
        "deck's .control block, CharLib's libngspice by the same line appended to its run-time `.spiceinit` "
        "(ngspice ignores OMP_NUM_THREADS). Run one after the other on a shared 8-CPU host (other jobs "
        "running; load varies), so read the ratio, not the seconds." + (f" CharLib's time and tables are from its run of {peer_when} "
        "(`--reuse-peer`); ours was run afresh." if peer_when else ""), "",
        "### Differences, CharLib vs ours, over the 49 points", "",
        "Relative difference = |CharLib - ours| / ours per point; bias = mean signed difference.", "",
        "| table | max abs rel | mean abs rel | bias | worst point (ours vs CharLib) |",
        "|---|---|---|---|---|", *rows, "",
    ]
    if peer_cap is not None and our_cap is not None:
        lines += [f"Pin A capacitance (aside): CharLib {peer_cap * 1000:.2f} fF (AC, slope of admittance), "
                  f"ours {our_cap * 1000:.2f} fF (committed Liberty: charge over a slow ramp / VPWR).", ""]
    REPORT.write_text("\n".join(lines))
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
