"""Antenna check of a routed block, independent of OpenROAD: KLayout's netlist extraction on
the merged GDS, one manufacturing step at a time (li1, mcon, met1, via, ... met5: the net as
it stands when that layer is etched), with the ratios of the rule table (the relaxed column,
the same the platform's tech LEF gives the router):

- a wire layer: its side area (perimeter x thickness) over the gate area it reaches,
  at most ant.li1_side (li1) or ant.met_side (met1-met5);
- a cut layer: its area over the gate area, at most ant.mcon_area (mcon) or ant.via_area.

A net that reaches S/D diffusion or a tap (a diode) at that step is not at risk and is not
checked. Lists every violating shape per step; the list must be empty. A layout the check cannot
use (missing, empty, corrupt, without shapes, or without a single gate to measure) is one error
line naming the file, and exit 2.

Usage: python -m checks.antenna GDS [TOPCELL]
"""
import os
import re
import sys
from pathlib import Path

import klayout.db as db

from driverows import DESIGN_DIR, ROOT, DriverowsError, command, tools
from driverows.platform import THICKNESS_UM
from driverows.rules import load_rules
from driverows.tech import load_layers

from . import gds_input

# layer stack, bottom up; each wire's thickness is the platform's (driverows.platform)
STACK = ["li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "via4", "met5"]
RULE = {"li1": "ant.li1_side", "mcon": "ant.mcon_area", "via": "ant.via_area", "via2": "ant.via_area",
        "via3": "ant.via_area", "via4": "ant.via_area", **{f"met{k}": "ant.met_side" for k in range(1, 6)}}


def check_antennas(gds, top_name=None):
    """{'steps': {layer: violating shapes}, 'violations': [(layer, x, y)], 'gates': n}."""
    layout, top = gds_input.read_gds(gds, top_name)
    rules, lm = load_rules(), load_layers()
    out = {"steps": {}, "violations": []}
    for k, layer in enumerate(STACK):
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

        def make(name):
            li = layout.find_layer(*lm[(name, "drawing")])
            return l2n.make_layer(li if li is not None else layout.layer(*lm[(name, "drawing")]), name)
        diff, tap, poly, licon = make("diff"), make("tap"), make("poly"), make("licon1")
        gate = poly & diff
        sd = diff - poly
        l2n.register(gate, "gate")
        l2n.register(sd, "sd")
        conductors = [poly, sd, tap, licon] + [make(n) for n in STACK[:k + 1]]
        for a, b in ((gate, poly), (poly, licon), (sd, licon), (tap, licon)):
            l2n.connect(a, b)
        chain = [licon] + conductors[4:]
        for a, b in zip(chain, chain[1:]):
            l2n.connect(a, b)
        for c in conductors:
            l2n.connect(c)
        l2n.connect(gate)
        l2n.extract_netlist()
        metal = conductors[-1]
        ratio = rules[RULE[layer]] / 1000.0
        if layer in THICKNESS_UM:
            bad = l2n.antenna_check(gate, 1.0, 0.0, metal, 0.0, THICKNESS_UM[layer], ratio, [sd, tap])
        else:
            bad = l2n.antenna_check(gate, 1.0, 0.0, metal, 1.0, 0.0, ratio, [sd, tap])
        out["steps"][layer] = bad.count()
        dbu = layout.dbu
        out["violations"] += [(layer, round(b.center().x * dbu, 3), round(b.center().y * dbu, 3))
                              for b in (p.bbox() for p in bad.each())]
        out["gates"] = gate.count()
    if not out["gates"]:      # nothing measured is no pass (a layer map that lost poly or diff)
        raise DriverowsError(f"{gds}: no gate (poly over diff) under {top.name}: nothing for the antenna check "
                             "to measure")
    return out


@command
def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or len(argv) > 2:
        raise DriverowsError("usage: python -m checks.antenna GDS [TOPCELL]")
    res = check_antennas(argv[0], argv[1] if len(argv) > 1 else None)
    print(f"antenna violations per step: {res['steps']} ({res['gates']} gates)")
    for layer, x, y in res["violations"]:
        print(f"  {layer} at ({x:.3f}, {y:.3f})")
    return 1 if res["violations"] else 0


if __name__ == "__main__":
    sys.exit(main())


def long_wire_on_a_gate(out, cell="drvhv_inv_1", pin="A", length_um=1000.0):
    """Damage: `cell` (its built GDS) with a met2 wire of `length_um` run onto its input pin
    (mcon, met1 landing and via on the pin's LEF box, a 0.2 um met2 line upward), no diode."""
    from driverows import BUILD_DIR, DESIGN_DIR
    from checks.lef_layout import parse_lef
    box = parse_lef((DESIGN_DIR / f"{cell}.lef").read_text())["pins"][pin][0][1]
    x, y = (box[0] + box[2]) / 2, (box[1] + box[3]) / 2
    layout = db.Layout()
    layout.read(str(BUILD_DIR / "gds" / f"{cell}.gds"))
    lm = load_layers()
    child = layout.cell(cell)
    top = layout.create_cell("antenna_damage")
    top.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    um = lambda *v: db.DBox(*v)   # noqa: E731

    def put(name, box_um):
        top.shapes(layout.layer(*lm[(name, "drawing")])).insert(box_um)
    put("mcon", um(x - 0.085, y - 0.085, x + 0.085, y + 0.085))
    put("met1", um(x - 0.165, y - 0.135, x + 0.165, y + 0.135))
    put("via", um(x - 0.075, y - 0.075, x + 0.075, y + 0.075))
    put("met2", um(x - 0.1, y - 0.135, x + 0.1, y + length_um))
    layout.write(str(out))
    return out


def repair_with_diode(workdir, lefs=None):
    """OpenROAD's repair_antennas on a net that breaks the antenna rule (an input pin 1.4 mm
    from the one gate it drives, tests/cases/antenna_long_net.v): {'before': violations after
    global routing, 'diodes': CORE ANTENNACELL instances placed, 'after': violations left}.
    lefs: the cell LEFs (default: every design/*.lef; a damage test passes a changed copy)."""
    lefs = lefs or sorted(DESIGN_DIR.glob("drvhv_*.lef"))
    env = dict(os.environ, TECH_LEF=str(ROOT / "platform" / "drvhv" / "drvhv.tlef"),
               CELLS_LEF=" ".join(str(p) for p in lefs), LIB=str(ROOT / "lib" / "drvhv__tt_025C_3v30.lib"),
               VERILOG=str(ROOT / "tests" / "cases" / "antenna_long_net.v"), TOP="antenna_long_net",
               PLATFORM_DIR=str(ROOT / "platform" / "drvhv"), X2="1400")
    Path(workdir).mkdir(parents=True, exist_ok=True)
    log = Path(workdir) / "antenna_repair.log"
    tools.clear(log)
    tcl = Path(__file__).with_name("antenna_repair.tcl")
    code, out = tools.run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)], cwd=workdir, env=env, timeout=600)
    tools.expect("openroad", code, out, log, tcl.name)
    m = re.findall(r"^antenna: before (\d+) diodes (\d+) after (\d+)$", out, re.M)
    if len(m) != 1:
        raise DriverowsError(f"openroad on {tcl.name} printed {len(m)} 'antenna: before N diodes D after M' "
                             f"lines, not 1 (log {log})")
    return dict(zip(("before", "diodes", "after"), map(int, m[0])))
