"""xschem views (.sch, .sym) from a cell's DEVICES list: the transistor-level description
that LVS holds the generated layout to. DEVICES is written by hand from the logic function,
independently of the layout's gate order (SEGMENTS), so LVS checks one against the other.

    DEVICES = [("MN1", "n1", "A", "VGND", 1), ...]   # name, drain, gate, source, mult
    MN*: the cell's NCH primitive (bulk VNB), MP*: its PCH primitive (bulk VPB)

Usage: python -m driverows.schematic cell ...   (writes design/<LIB>/<cell>.sch and .sym)
"""
import sys

from . import DESIGN_DIR, DriverowsError, registry
from .fet import FetGeometry, parse_name
from .files import write_atomic
from .row import RowTemplate

HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\n"


def _um(nm):
    return f"{nm / 1000:g}"


def sch_text(mod, row):
    meta = mod.CELL
    ins, outs = list(meta["inputs"]), list(meta["outputs"])
    w = {k: FetGeometry(row, parse_name(getattr(mod, k))) for k in ("NCH", "PCH")}
    lines = [HEADER + "K {}\nV {}\nS {}\nE {}",
             f"T {{{meta['name']} -- static CMOS, sky130_fd_pr g5v0d10v5, L={_um(w['NCH'].L)}; "
             f"bodies on VPB/VNB (tied by drvhv_tap)}} -200 -260 0 0 0.3 0.3 {{}}"]
    k = 0
    for i, p in enumerate(ins):
        k += 1
        lines.append(f"C {{ipin.sym}} -200 {i * 40} 0 0 {{name=p{k} lab={p}}}")
    for i, p in enumerate(outs):
        k += 1
        lines.append(f"C {{opin.sym}} {200 + 260 * len(mod.DEVICES)} {i * 40} 0 0 {{name=p{k} lab={p}}}")
    for p, y in (("VPWR", -200), ("VGND", 200), ("VPB", -160), ("VNB", 160)):
        k += 1
        lines.append(f"C {{iopin.sym}} -200 {y} 0 0 {{name=p{k} lab={p}}}")
    lab = 0
    for j, (name, d, g, s, mult) in enumerate(mod.DEVICES):
        nmos = name.startswith("MN")
        if not (nmos or name.startswith("MP")):
            raise DriverowsError(f"{meta['name']}: device {name} must start with MN or MP")
        geo = w["NCH" if nmos else "PCH"]
        kind = "nfet" if nmos else "pfet"
        x, y = 260 * j, 60 if nmos else -60
        body = "VNB" if nmos else "VPB"
        lines.append(f"C {{sky130_fd_pr/{kind}_g5v0d10v5.sym}} {x} {y} 0 0 {{name={name} L={_um(geo.L)} "
                     f"W={_um(geo.W)} nf=1 mult={mult} model={kind}_g5v0d10v5 spiceprefix=X}}")
        top, bot = (d, s) if nmos else (s, d)
        for px, py, net in ((x - 20, y, g), (x + 20, y - 30, top), (x + 20, y, body), (x + 20, y + 30, bot)):
            lab += 1
            lines.append(f"C {{lab_pin.sym}} {px} {py} 0 0 {{name=l{lab} lab={net}}}")
    return "\n".join(lines) + "\n"


def sym_text(meta):
    ins, outs = list(meta["inputs"]), list(meta["outputs"])
    n = max(len(ins), len(outs))
    h = 30 + 20 * (n - 1)
    lines = [HEADER + 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}\nV {}\nS {}\nE {}',
             f"L 4 -40 {-h} 40 {-h} {{}}", f"L 4 -40 {h} 40 {h} {{}}",
             f"L 4 -40 {-h} -40 {h} {{}}", f"L 4 40 {-h} 40 {h} {{}}",
             f"L 4 -20 {-h - 20} -20 {-h} {{}}", f"L 4 20 {-h - 20} 20 {-h} {{}}",
             f"L 4 -20 {h} -20 {h + 20} {{}}", f"L 4 20 {h} 20 {h + 20} {{}}"]
    pins = []
    for side, names, dirn in ((-1, ins, "in"), (1, outs, "out")):
        for i, p in enumerate(names):
            y = -20 * (len(names) - 1) + 40 * i
            lines.append(f"L 4 {side * 60} {y} {side * 40} {y} {{}}")
            pins.append(f"B 5 {side * 60 - 2.5} {y - 2.5} {side * 60 + 2.5} {y + 2.5} {{name={p} dir={dirn}}}")
            lines.append(f"T {{{p}}} {side * 36 - (0 if side < 0 else 10)} {y - 6} 0 0 0.15 0.15 {{}}")
    for p, x, y in (("VPWR", -20, -h - 20), ("VPB", 20, -h - 20), ("VGND", -20, h + 20), ("VNB", 20, h + 20)):
        pins.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={p} dir=inout}}")
    lines += pins
    lines += [f"T {{@symname}} -38 {-h + 6} 0 0 0.15 0.15 {{}}", f"T {{@name}} 42 {-h - 10} 0 0 0.15 0.15 {{}}"]
    return "\n".join(lines) + "\n"


def write_views(cell, row=None):
    mod = registry.load(cell)
    if not hasattr(mod, "DEVICES"):
        raise DriverowsError(f"{cell}: no DEVICES list to draw a schematic from")
    row = row or RowTemplate()
    write_atomic(DESIGN_DIR / f"{cell}.sch", sch_text(mod, row))
    write_atomic(DESIGN_DIR / f"{cell}.sym", sym_text(mod.CELL))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        for c in argv:
            write_views(c)
    except DriverowsError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
