"""Damaged copies of layouts, to prove each check can fail. Always written to a new file;
the source GDS is never touched."""
from pathlib import Path

import gdstk

from driverows.rules import load_deck_rows
from driverows.tech import load_layers


def _load(gds, cell):
    lib = gdstk.read_gds(str(gds))
    cells = {c.name: c for c in lib.cells}
    return lib, cells[cell]


def _pick(cell, layer_name):
    ld = load_layers()[(layer_name, "drawing")]
    return [p for p in cell.polygons if (p.layer, p.datatype) == ld]


def _save(lib, out):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out))
    return out


def cut_nwell_to_ptap_spacing(gds, cell, out, rule="hvdifftap.20", short_by=0.01):
    """Pull the nwell edge down until the p-tap sits `short_by` below the deck spacing."""
    deck = load_deck_rows()[rule]["deck_min"]
    lib, c = _load(gds, cell)
    ptap_top = min(p.bounding_box()[1][1] for p in _pick(c, "tap"))
    (nw,) = _pick(c, "nwell")
    (x0, _), (x1, y1) = nw.bounding_box()
    c.remove(nw)
    ld = load_layers()[("nwell", "drawing")]
    c.add(gdstk.rectangle((x0, round(ptap_top + deck - short_by, 3)), (x1, y1), layer=ld[0], datatype=ld[1]))
    return _save(lib, out)


def remove_hvi_under_ntap(gds, cell, out):
    """Cut the hvi away over the n-tap (the tap inside the nwell)."""
    lib, c = _load(gds, cell)
    ntap = max(_pick(c, "tap"), key=lambda p: p.bounding_box()[0][1])
    ld = load_layers()[("hvi", "drawing")]
    hvi = _pick(c, "hvi")
    for p in hvi:
        c.remove(p)
    c.add(*gdstk.boolean(hvi, [ntap], "not", layer=ld[0], datatype=ld[1]))
    return _save(lib, out)
