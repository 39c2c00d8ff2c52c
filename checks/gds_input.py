"""Input guard shared by the checks: a GDS a check is given must exist, be a readable, non-empty
GDSII stream that KLayout parses, and its top cell must hold shapes. Anything else is one
`GdsInputError` whose message is one line naming the file and the problem, so each check's
main() prints it and exits 2 (a missing or empty layout is never a pass)."""
from pathlib import Path

import klayout.db as db

from driverows import DriverowsError

GDS_HEADER = b"\x00\x06\x00\x02"   # the first record of every GDSII stream: HEADER, 6 bytes


class GdsInputError(DriverowsError):
    pass


def _one_line(text):
    return " ".join(str(text).split())


def _has_shape(cell, layer):
    """True when the cell or a child holds a polygon, box or path on `layer` (texts are labels,
    not shapes)."""
    it = cell.begin_shapes_rec(layer)
    it.shape_flags = db.Shapes.SPolygons | db.Shapes.SBoxes | db.Shapes.SPaths
    return not it.at_end()


def read_gds(path, top=None):
    """(klayout.db.Layout, top cell) of a GDS that passes the guard; `top` names the cell to
    check (default: the one top cell)."""
    p = Path(path)
    if not p.exists():
        raise GdsInputError(f"{p}: no such file")
    if not p.is_file():
        raise GdsInputError(f"{p}: not a regular file")
    try:
        with open(p, "rb") as fh:
            head = fh.read(len(GDS_HEADER))
    except OSError as exc:
        raise GdsInputError(f"{p}: unreadable ({_one_line(exc.strerror or exc)})") from None
    if not head:
        raise GdsInputError(f"{p}: empty file (0 bytes)")
    if head != GDS_HEADER:
        raise GdsInputError(f"{p}: not a GDSII stream (no HEADER record at the start)")
    layout = db.Layout()
    try:
        layout.read(str(p))
    except RuntimeError as exc:
        msg = _one_line(exc).replace(f" in Layout.read", "")
        raise GdsInputError(f"{p}: corrupt GDS ({msg})") from None
    if top:
        cell = layout.cell(top)
        if cell is None:
            raise GdsInputError(f"{p}: no cell {top}")
    else:
        tops = [layout.cell(i).name for i in layout.each_top_cell()]
        if len(tops) != 1:
            raise GdsInputError(f"{p}: expected one top cell, found {len(tops)} ({', '.join(tops[:5])})")
        cell = layout.cell(tops[0])
    if not any(_has_shape(cell, li) for li in layout.layer_indexes()):
        raise GdsInputError(f"{p}: top cell {cell.name} holds no shapes")
    return layout, cell


def top_cell(path):
    """Name of the one top cell of a GDS that passes the guard."""
    layout, cell = read_gds(path)     # keep the layout alive while its cell is read
    return cell.name
