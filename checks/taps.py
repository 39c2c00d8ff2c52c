"""Latch-up tap check of a routed block: on the merged GDS, the largest distance from every
point of every diffusion to the nearest tap of the right kind in its own row, listing each
diffusion farther than latchup.2 (the relaxed value of the rule table) from one:

- n+ diffusion (in the substrate) to the nearest p+ tap;
- p+ diffusion (in an nwell) to the nearest n+ tap.

Only taps in the diffusion's own row count (a row is the band of a tap cell instance): taps
of the neighbouring rows are closer in some places, but counting them would let an interior
row of OpenROAD's checkerboard run twice as far between its own taps as the library's rule
allows (2 x latchup.2). Distances are Euclidean from points sampled along each diffusion's
outline (every 0.1 um and the corners) to the tap rectangles; a diffusion far from every tap
has its worst point on its outline. None of the three DRC decks checks this in a placed block
(Magic's LU rules only see a run inside one cell), so the block's tap placement answers to
this list. A row's run between two neighbouring taps is held too: at most RUN_FACTOR x latchup.2
(a diffusion midway is half the run from either tap), as `problems` gives the verdict.
A layout the check cannot use (missing, empty, corrupt, without shapes, without the named top
cell) is one error line naming the file, and exit 2.

Usage: python -m checks.taps GDS [TOPCELL]
"""
import sys

import klayout.db as db
import numpy as np

from driverows import DriverowsError, command
from driverows.rules import load_rules
from driverows.tech import load_layers

from . import gds_input

STEP_UM = 0.1
TAP_CELL = "drvhv_tap"
# a row's run between neighbouring taps: at most this many times latchup.2 (its midpoint is then
# within latchup.2 of a tap on either side)
RUN_FACTOR = 2


def _region(layout, top, name):
    li = layout.find_layer(*load_layers()[(name, "drawing")])
    return db.Region() if li is None else db.Region(top.begin_shapes_rec(li)).merged()


def _boxes(region, dbu):
    return np.array([[b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu]
                     for b in (p.bbox() for p in region.each())], dtype=float).reshape(-1, 4)


def _outline_points(poly, dbu):
    pts = []
    hull = [(p.x * dbu, p.y * dbu) for p in poly.each_point_hull()]
    for (x0, y0), (x1, y1) in zip(hull, hull[1:] + hull[:1]):
        n = max(1, int(np.hypot(x1 - x0, y1 - y0) / STEP_UM))
        t = np.arange(n) / n
        pts.append(np.stack([x0 + (x1 - x0) * t, y0 + (y1 - y0) * t], axis=1))
    return np.concatenate(pts)


def _nearest(points, taps):
    """Distance from each point to the nearest tap rectangle (inf when there is none)."""
    if not len(taps):
        return np.full(len(points), np.inf)
    px, py = points[:, :1], points[:, 1:]
    dx = np.maximum(np.maximum(taps[:, 0] - px, 0), px - taps[:, 2])
    dy = np.maximum(np.maximum(taps[:, 1] - py, 0), py - taps[:, 3])
    return np.hypot(dx, dy).min(axis=1)


def tap_distances(gds, top_name=None):
    """{'limit': um, 'worst': {'ndiff': um, 'pdiff': um}, 'far': [(kind, x, y, um)], 'taps': {kind: n},
    'diffusions': {kind: n}, 'runs': [(row y, x from, x to, um)], 'longest_run': um}: `far` lists
    every diffusion with a point beyond the limit (at its worst point); `runs` every stretch of a
    row between two neighbouring taps (runs_between_taps)."""
    layout, top = gds_input.read_gds(gds, top_name)
    dbu = layout.dbu
    diff, tap, nwell = (_region(layout, top, n) for n in ("diff", "tap", "nwell"))
    nsdm, psdm = _region(layout, top, "nsdm"), _region(layout, top, "psdm")
    ndiff, pdiff = (diff & nsdm) - nwell, (diff & psdm) & nwell
    ptap, ntap = (tap & psdm) - nwell, (tap & nsdm) & nwell
    limit = load_rules()["latchup.2"] / 1000.0
    out = {"limit": limit, "worst": {"ndiff": 0.0, "pdiff": 0.0}, "far": [],
           "taps": {"ptap": ptap.count(), "ntap": ntap.count()},
           "diffusions": {"ndiff": ndiff.count(), "pdiff": pdiff.count()}}
    rows = sorted({(i.bbox().bottom * dbu, i.bbox().top * dbu) for i in top.each_inst()
                   if i.cell.name == TAP_CELL})
    taps_by_row = {}
    for kind, boxes in (("ndiff", _boxes(ptap, dbu)), ("pdiff", _boxes(ntap, dbu))):
        cy = (boxes[:, 1] + boxes[:, 3]) / 2
        taps_by_row[kind] = {row: boxes[(cy >= row[0]) & (cy < row[1])] for row in rows}
    for kind, region in (("ndiff", ndiff), ("pdiff", pdiff)):
        for poly in region.each():
            pts = _outline_points(poly, dbu)
            cy = (poly.bbox().bottom + poly.bbox().top) / 2 * dbu
            row = next((r for r in rows if r[0] <= cy < r[1]), None)
            d = _nearest(pts, taps_by_row[kind][row] if row else np.zeros((0, 4)))
            k = int(np.argmax(d))
            out["worst"][kind] = max(out["worst"][kind], float(d[k]))
            if d[k] > limit:
                out["far"].append((kind, round(float(pts[k, 0]), 3), round(float(pts[k, 1]), 3), float(d[k])))
    out["runs"] = runs_between_taps(top, dbu)
    out["longest_run"] = max((r[3] for r in out["runs"]), default=0.0)
    return out


def runs_between_taps(top, dbu, tap_cell=None):
    """[(row bottom y, x from, x to, length)] in um: every stretch of a row between two
    neighbouring tap cells, from the tap instances."""
    rows = {}
    for inst in top.each_inst():
        if inst.cell.name == (tap_cell or TAP_CELL):
            b = inst.bbox()
            rows.setdefault(b.bottom, []).append((b.left * dbu, b.right * dbu))
    return [(y * dbu, a[1], b[0], b[0] - a[1]) for y, taps in sorted(rows.items())
            for a, b in zip(sorted(taps), sorted(taps)[1:])]


def longest_run(top, dbu, tap_cell=None):
    """The longest stretch of a row between two tap cells (um), from the tap instances."""
    return max((r[3] for r in runs_between_taps(top, dbu, tap_cell)), default=0.0)


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value != value:
        raise DriverowsError(f"tap check: {what} is {value!r}, not a number")
    return float(value)


def problems(res):
    """The latch-up verdict of a tap_distances result: [text], empty when it passes. Each diffusion
    of `far` (beyond latchup.2 from a tap of its kind in its row), a row's run between neighbouring
    taps longer than RUN_FACTOR x latchup.2, a kind of tap the block does not hold. A result that
    lacks a figure, or holds one that is not a number, is an error: a check that cannot run fails."""
    limit = _number(res["limit"], "the limit")
    if not limit > 0 or limit == float("inf"):
        raise DriverowsError(f"tap check: the limit is {limit!r} um")
    out = []
    for kind, x, y, d in res["far"]:
        out.append(f"{kind} at ({_number(x, 'x'):.3f}, {_number(y, 'y'):.3f}) is "
                   f"{_number(d, kind + ' distance'):.2f} um from its nearest tap (latchup.2 {limit:g} um)")
    for kind in ("ptap", "ntap"):
        if int(_number(res["taps"][kind], f"the {kind} count")) < 1:
            out.append(f"no {kind} in the block")
    _number(res["longest_run"], "the longest run")
    for y, x0, x1, length in res["runs"]:
        if _number(length, "a run between taps") > RUN_FACTOR * limit:
            out.append(f"row at y {_number(y, 'y'):.3f}: {length:.2f} um between the taps at x {x0:.3f} and "
                       f"{x1:.3f}, over {RUN_FACTOR} x latchup.2 ({RUN_FACTOR * limit:g} um)")
    return out


def remove_tap(gds, out, tap_cell=TAP_CELL):
    """Damage: a copy of a routed block with every tap of its fullest row (the row holding the
    most other cell instances) deleted, so that row's cells have no tap of their own row. (One
    tap near the centre was not enough: at low utilisation the placer may leave it alone.)"""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    taps = [i for i in top.each_inst() if i.cell.name == tap_cell]
    if not taps:
        raise DriverowsError(f"{gds}: no {tap_cell} instance")
    rows = {}
    for i in top.each_inst():
        if i.cell.name != tap_cell and i.cell.name.startswith("drvhv_") and "fill" not in i.cell.name:
            rows[i.bbox().bottom] = rows.get(i.bbox().bottom, 0) + 1
    fullest = max(rows, key=rows.get)
    for victim in [i for i in taps if i.bbox().bottom == fullest]:
        victim.delete()
    layout.write(str(out))
    return out


@command
def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or len(argv) > 2:
        raise DriverowsError("usage: python -m checks.taps GDS [TOPCELL]")
    res = tap_distances(argv[0], argv[1] if len(argv) > 1 else None)
    print(f"limit {res['limit']:g} um (latchup.2 relaxed); worst n-diff {res['worst']['ndiff']:.2f} um, "
          f"p-diff {res['worst']['pdiff']:.2f} um; longest run between taps {res['longest_run']:.2f} um; "
          f"taps {res['taps']}; diffusions {res['diffusions']}")
    bad = problems(res)
    for line in bad:
        print(f"  {line}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
