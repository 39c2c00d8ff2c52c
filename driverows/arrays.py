"""Test layouts the check harness runs on: a cell between tap cells, and the abutment
array (every cell beside every other and beside itself mirrored, in three rows that share
a VPWR rail and a VGND rail)."""
import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Instance, Pin

from . import LIBRARY

TAP = "drvhv_tap"


def _inst(dsn, cell, x, y, transform="R0"):
    name = f"I{len(dsn.instances)}"
    dsn.append(Instance(xy=np.array([x, y]), libname=LIBRARY, cellname=cell,
                        transform=transform, name=name))


def _place_row(dsn, row, seq, widths, y, mirrored):
    """seq: [(cell, flipped)], left to right; mirrored rows are MX about their own top."""
    x = 0
    for cell, flipped in seq:
        w = widths[cell]
        if mirrored:
            tf, ox, oy = ("R180", x + w, y + row.height) if flipped else ("MX", x, y + row.height)
        else:
            tf, ox, oy = ("MY", x + w, y) if flipped else ("R0", x, y)
        _inst(dsn, cell, ox, oy, tf)
        x += w
    return x


def between_taps(row, cell, designs):
    """tap | cell | tap, with the cell's pins repeated as top-level pins so that the
    structure extracts with ports (LVS of the structure needs them)."""
    dsn = Design(name=f"{cell}__between_taps", libname=LIBRARY)
    widths = {n: d.params["width"] for n, d in designs.items()}
    _place_row(dsn, row, [(TAP, False), (cell, False), (TAP, False)], widths, 0, False)
    x = widths[TAP]
    for pin in designs[cell].pins.values():
        xy = np.asarray(pin.xy) + np.array([x, 0])
        dsn.append(Pin(xy=xy, layer=list(pin.layer), netname=pin.netname, name=pin.netname))
    return dsn


def abutment_sequence(row, cells, widths):
    """Every ordered pair (a, b) followed by b mirrored; a tap whenever the stretch since
    the last tap would exceed the latch-up distance (rules: latchup.2, relaxed)."""
    limit = row.rules["latchup.2"]
    seq, since_tap = [(TAP, False)], 0
    for a in cells:
        for b in cells:
            group = [(a, False), (b, False), (b, True)]
            gw = sum(widths[c] for c, _ in group)
            if since_tap + gw > limit:
                seq.append((TAP, False))
                since_tap = 0
            seq += group
            since_tap = 0 if b == TAP else since_tap + gw
    seq.append((TAP, False))
    return seq


def abutment_array(row, cells, widths):
    dsn = Design(name="drvhv__abutment_array", libname=LIBRARY)
    seq = abutment_sequence(row, cells, widths)
    h = row.height
    _place_row(dsn, row, seq, widths, 0, False)               # VGND at y=0
    _place_row(dsn, row, seq[::-1], widths, h, True)          # shares VPWR at y=h
    _place_row(dsn, row, seq[1:] + seq[:1], widths, 2 * h, False)  # shares VGND at y=2h
    return dsn
