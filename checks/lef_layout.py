"""LEF versus layout: every PIN rectangle of a cell's LEF must lie on a drawn shape of the
same layer that carries the pin's label in the GDS (a router that lands on a LEF pin must
land on metal of that net), every labelled net must be a LEF pin, SIZE must be the
cell's prBoundary, and every drawn li1 and met1 shape that is not under a PIN RECT of its
layer must lie under an OBS RECT of its layer (a router must not see free room where the
cell has metal). Independent of the LEF writer: it parses the LEF text, line by line: a LEF it
cannot read whole (missing, empty, cut short, a line it does not know, a number that is not one,
another cell's macro, a pin without a RECT) is one error line naming the file, and exit 2.

Usage: python -m checks.lef_layout [CELL ...]   (default: every registered cell)
       python -m checks.lef_layout CELL --gds LAYOUT.gds   (the cell's layout from another file)
       python -m checks.lef_layout CELL --lef CELL.lef     (the cell's LEF from another file)
"""
import argparse
import sys
from pathlib import Path

import klayout.db as db

from driverows import DESIGN_DIR, DriverowsError
from driverows.tech import load_layers

from . import gds_input

DBU = 0.001


# the statements (`KEYWORD ... ;`) of each part of the one-macro LEF our writer (driverows/lef.py)
# gives; any other line is one the check cannot read
STATEMENTS = {"top": ("VERSION", "BUSBITCHARS", "DIVIDERCHAR"),
              "macro": ("CLASS", "FOREIGN", "ORIGIN", "SIZE", "SYMMETRY", "SITE"),
              "pin": ("DIRECTION", "USE", "SHAPE", "ANTENNAGATEAREA", "ANTENNADIFFAREA")}
PART = {"top": "before its MACRO", "macro": "inside its MACRO", "pin": "inside a PIN", "port": "inside a PORT",
        "obs": "inside its OBS", "after": "after its MACRO"}


def _numbers(tokens, what):
    """floats of `tokens`; a token that is not a finite number is a ValueError naming `what`."""
    out = []
    for tok in tokens:
        v = float(tok)       # ValueError on a word
        if v != v or v in (float("inf"), float("-inf")):
            raise ValueError(what)
        out.append(v)
    return out


def parse_lef(text, where="LEF"):
    """{'macro': name, 'size': (w, h), 'pins': {net: [(layer, (x0, y0, x1, y1))]}, 'obs': [(layer,
    rect)]} of a one-macro LEF, read line by line. A line it does not know, a number that is not
    one, a LEF cut short (no END LIBRARY), no SIZE or no PIN, a PIN without a RECT is a
    DriverowsError naming `where` (the file) and the line."""
    part, macro, pin, layer, size, ended = "top", None, None, None, None, False
    pins, obs = {}, []

    def bad(n, line, why="unparsed line"):
        return DriverowsError(f"{where} line {n}: {why}: {line.strip()[:100]!r}")
    for n, line in enumerate(text.splitlines(), 1):
        t = line.split()
        if not t:
            continue
        if ended:
            raise bad(n, line, "text after END LIBRARY")
        try:
            if part in ("port", "obs"):
                if t[0] == "LAYER" and len(t) == 3 and t[2] == ";":
                    layer = t[1]
                elif t[0] == "RECT" and len(t) == 6 and t[5] == ";" and layer:
                    rect = (layer, tuple(_numbers(t[1:5], "RECT")))
                    (pins[pin] if part == "port" else obs).append(rect)
                elif t == ["END"]:
                    part, layer = ("pin" if part == "port" else "macro"), None
                else:
                    raise bad(n, line)
            elif part == "pin":
                if t == ["PORT"]:
                    part = "port"
                elif t == ["END", pin]:
                    part = "macro"
                elif t[0] in STATEMENTS["pin"] and len(t) >= 3 and t[-1] == ";":
                    if t[0].startswith("ANTENNA"):
                        _numbers(t[1:2], t[0])
                else:
                    raise bad(n, line)
            elif part == "macro":
                if t[0] == "PIN" and len(t) == 2 and t[1] not in pins:
                    part, pin = "pin", t[1]
                    pins[pin] = []
                elif t == ["OBS"] and not obs:
                    part = "obs"
                elif t == ["END", macro]:
                    part = "after"
                elif t[0] == "SIZE" and len(t) == 5 and t[2] == "BY" and t[4] == ";" and size is None:
                    size = tuple(_numbers((t[1], t[3]), "SIZE"))
                elif t[0] in STATEMENTS["macro"] and t[0] != "SIZE" and len(t) >= 3 and t[-1] == ";":
                    if t[0] == "ORIGIN":
                        _numbers(t[1:3], "ORIGIN")
                else:
                    raise bad(n, line)
            elif part == "top":
                if t[0] == "MACRO" and len(t) == 2:
                    part, macro = "macro", t[1]
                elif t[0] in STATEMENTS["top"] and len(t) >= 3 and t[-1] == ";":
                    pass
                else:
                    raise bad(n, line)
            elif t == ["END", "LIBRARY"]:
                ended = True
            else:
                raise bad(n, line)
        except ValueError:
            raise bad(n, line, "not a number") from None
    if not ended:
        raise DriverowsError(f"{where}: cut short: it ends {PART[part]}{f' {pin}' if part in ('pin', 'port') else ''}, "
                             f"with no END LIBRARY")
    if size is None or not pins:
        raise DriverowsError(f"{where}: MACRO {macro} has no {'SIZE' if size is None else 'PIN'}")
    empty = [p for p, rects in pins.items() if not rects]
    if empty:
        raise DriverowsError(f"{where}: PIN {empty[0]} has no RECT")
    return {"macro": macro, "size": size, "pins": pins, "obs": obs}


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


def check(cell, lef_text, gds, lef_name=None):
    """[problem strings]; empty when the LEF pins sit on the layout's labelled shapes. `lef_name`
    names the LEF in an error (default: the cell's LEF)."""
    lef_name = lef_name or f"{cell}'s LEF"
    lef = parse_lef(lef_text, lef_name)
    if lef["macro"] != cell:
        raise DriverowsError(f"{lef_name}: MACRO {lef['macro']}, not {cell}")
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


def read_lef(path):
    """The text of a LEF file; missing, not a file, unreadable or empty is one error line naming it."""
    p = Path(path)
    if not p.is_file():
        raise DriverowsError(f"{p}: {'no such file' if not p.exists() else 'not a regular file'}")
    try:
        text = p.read_text()
    except (OSError, UnicodeDecodeError) as exc:
        raise DriverowsError(f"{p}: unreadable ({getattr(exc, 'strerror', None) or exc})") from None
    if not text.strip():
        raise DriverowsError(f"{p}: empty file")
    return text


def main(argv=None):
    from driverows import registry
    from driverows.build import cell_gds
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--gds", default=None, help="layout of the one CELL given (default: build/gds/CELL.gds)")
    ap.add_argument("--lef", default=None, help=f"LEF of the one CELL given (default: {DESIGN_DIR.name}/CELL.lef)")
    args = ap.parse_args(argv)
    try:
        cells = args.cells or registry.cell_names()
        if (args.gds or args.lef) and len(args.cells) != 1:
            raise DriverowsError(f"{'--gds' if args.gds else '--lef'} needs exactly one CELL")
        failed = 0
        for c in cells:
            registry.load(c)
            lef = Path(args.lef) if args.lef else DESIGN_DIR / f"{c}.lef"
            bad = check(c, read_lef(lef), args.gds or cell_gds(c), str(lef))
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
