"""LEF versus layout: every PIN rectangle of a cell's LEF must lie on a drawn shape of the
same layer that carries the pin's label in the GDS (a router that lands on a LEF pin must
land on metal of that net), every labelled net must be a LEF pin, SIZE must be the
cell's prBoundary, and every drawn li1 and met1 shape that is not under a PIN RECT of its
layer must lie under an OBS RECT of its layer (a router must not see free room where the
cell has metal). Independent of the LEF writer: it parses the LEF text.

Usage: python -m checks.lef_layout [CELL ...]   (default: every registered cell)
       python -m checks.lef_layout CELL --gds LAYOUT.gds   (the cell's layout from another file)
"""
import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

from driverows import DESIGN_DIR, DriverowsError
from driverows.tech import load_layers

from . import gds_input

DBU = 0.001


def _layer_rects(body):
    """[(layer, (x0, y0, x1, y1))] of the LAYER / RECT lines of a PIN or OBS body."""
    layer, out = None, []
    for line in body.splitlines():
        t = line.split()
        if t[:1] == ["LAYER"]:
            layer = t[1]
        elif t[:1] == ["RECT"]:
            out.append((layer, tuple(float(v) for v in t[1:5])))
    return out


def parse_lef(text):
    """{'size': (w, h), 'pins': {net: [(layer, (x0, y0, x1, y1))]}, 'obs': [(layer, rect)]}
    of a one-macro LEF."""
    size = re.search(r"^\s*SIZE\s+([-0-9.]+)\s+BY\s+([-0-9.]+)\s*;", text, re.M)
    if not size:
        raise DriverowsError("LEF has no SIZE")
    pins = {}
    for m in re.finditer(r"^\s*PIN\s+(\S+)\s*\n(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
        pins.setdefault(m.group(1), []).extend(_layer_rects(m.group(2)))
    obs = [r for m in re.finditer(r"^\s*OBS\s*\n(.*?)^\s*END\s*$", text, re.M | re.S)
           for r in _layer_rects(m.group(1))]
    return {"size": (float(size.group(1)), float(size.group(2))), "pins": pins, "obs": obs}


def _um_box(rect):
    x0, y0, x1, y1 = rect
    return db.Box(round(x0 / DBU), round(y0 / DBU), round(x1 / DBU), round(y1 / DBU))


# the routing layers whose every drawn shape the LEF must declare, as a pin or as OBS
OBS_LAYERS = ("li1", "met1")


def layout_nets(gds, cell_name, layer_names):
    """{layer: (Region of its shapes, {net: [label points]})} and the prBoundary box."""
    lm = load_layers()
    ly, cell = gds_input.read_gds(gds, cell_name)   # missing, empty, corrupt, shapeless: error
    scale = db.ICplxTrans(ly.dbu / DBU)

    def region(key):
        li = ly.find_layer(*lm[key]) if key in lm else None
        return db.Region() if li is None else db.Region(cell.begin_shapes_rec(li)).transformed(scale).merged()

    out = {}
    for name in layer_names:
        # the shape a pin sits on: the drawn layer, or the pin purpose where nothing is drawn (pwell)
        shapes = region((name, "drawing")) if (name, "drawing") in lm else region((name, "pin"))
        labels = {}
        li = ly.find_layer(*lm[(name, "label")]) if (name, "label") in lm else None
        if li is not None:
            for s in cell.each_shape(li):
                if s.is_text():
                    t = s.text.transformed(scale)
                    labels.setdefault(t.string, []).append(db.Point(t.x, t.y))
        out[name] = (shapes, labels)
    return out, region(("prBoundary", "drawing")).bbox()


def check(cell, lef_text, gds):
    """[problem strings]; empty when the LEF pins sit on the layout's labelled shapes."""
    lef = parse_lef(lef_text)
    layer_names = sorted({l for rects in lef["pins"].values() for l, _ in rects} | {"li1", "met1"})
    unknown = [l for l in layer_names if (l, "label") not in load_layers()]
    if unknown:
        return [f"LEF layer {unknown} not in tech/layers.yaml"]
    nets, boundary = layout_nets(gds, cell, layer_names)
    bad = []
    w, h = boundary.width() * DBU, boundary.height() * DBU
    if abs(w - lef["size"][0]) > DBU / 2 or abs(h - lef["size"][1]) > DBU / 2:
        bad.append(f"SIZE {lef['size'][0]} BY {lef['size'][1]} but prBoundary is {w:.3f} x {h:.3f}")
    for net, rects in sorted(lef["pins"].items()):
        for layer, (x0, y0, x1, y1) in rects:
            shapes, labels = nets[layer]
            own = db.Region([p for p in shapes.each()
                             if any(p.inside(pt) for pt in labels.get(net, []))])
            box = db.Region(_um_box((x0, y0, x1, y1)))
            if own.is_empty():
                bad.append(f"pin {net}: no {layer} shape labelled {net} in the layout")
            elif not (box - own).is_empty():
                bad.append(f"pin {net}: {layer} RECT {x0} {y0} {x1} {y1} is off the layout's {net} shape")
    for layer in OBS_LAYERS:
        declared = db.Region([_um_box(r) for _, rects in lef["pins"].items() for l, r in rects if l == layer] +
                             [_um_box(r) for l, r in lef["obs"] if l == layer])
        bare = (nets[layer][0] - declared).merged()
        if not bare.is_empty():
            where = "; ".join(f"{b.left * DBU:.3f} {b.bottom * DBU:.3f} {b.right * DBU:.3f} {b.top * DBU:.3f}"
                              for b in sorted(p.bbox() for p in bare.each())[:3])
            bad.append(f"{layer}: {bare.count()} drawn area(s) under neither a pin nor an OBS RECT of "
                       f"{layer} (at {where}{' ...' if bare.count() > 3 else ''})")
    labelled = {n for _, labels in nets.values() for n in labels}
    for net in sorted(labelled - set(lef["pins"])):
        bad.append(f"net {net} is labelled in the layout but is no LEF pin")
    return bad


def main(argv=None):
    from driverows import registry
    from driverows.build import cell_gds
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--gds", default=None, help="layout of the one CELL given (default: build/gds/CELL.gds)")
    args = ap.parse_args(argv)
    try:
        cells = args.cells or registry.cell_names()
        if args.gds and len(args.cells) != 1:
            raise DriverowsError("--gds needs exactly one CELL")
        failed = 0
        for c in cells:
            registry.load(c)
            bad = check(c, (DESIGN_DIR / f"{c}.lef").read_text(), args.gds or cell_gds(c))
            failed += bool(bad)
            print(f"{c}: {'ok' if not bad else '; '.join(bad)}")
    except (DriverowsError, OSError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    print(f"{len(cells) - failed}/{len(cells)} cells: LEF pins on their layout shapes, every li1/met1 shape "
          "under a pin or OBS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
