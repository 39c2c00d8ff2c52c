"""A cell against the rows of its spec YAML (design/<PDK>/<cell>.yaml `spec:`): pure verdicts
that take the measured numbers (read off the Liberty, the LEF or a simulation by the caller) and
the spec, and return the problems (an empty list passes). The cell tests call them (test_08,
test_08b, test_09), so each gate can be held at its limit without a simulation.

A missing row, a row without the bound asked for, or a measured figure that is None or not a
finite number raises: a figure that cannot be judged fails its check rather than passing it."""

from driverows import DriverowsError, finite
from driverows.views import edge_ratio, slower_edge

# A clock cell's rise and fall delays, and its rise and fall transitions, at the clock point lie
# within this fraction of each other (the clock cells' datasheets: "within 5 % of each other at
# tt"); the spec YAML has no row for it.
CLOCK_SKEW_MAX = 0.05
CLOCK_SLEW_NS = 0.2              # the clock point: input transition (ns)
CLOCK_LOAD_PF_PER_DRIVE = 0.02   # and load, 20 fF x drive (Liberty capacitance in pF)


def row(spec, key, cell=""):
    """spec[key], raising when the spec or the row is missing."""
    if not isinstance(spec, dict) or spec.get(key) is None:
        raise DriverowsError(f"{cell}: spec YAML has no row {key}")
    return spec[key]


def bound(r, side, what):
    """r[side] (side: 'min', 'max' or a supply key) as a finite number, raising when it is absent."""
    if not isinstance(r, dict) or side not in r:
        raise DriverowsError(f"{what}: the spec row has no {side}: {r!r}")
    return finite(r[side], f"{what} ({side} of the spec row)")


def window_problems(what, value, r, unit=""):
    """[] when the row's min <= value <= its max, else one problem naming what."""
    lo, hi = bound(r, "min", what), bound(r, "max", what)
    v = finite(value, what)
    return [] if lo <= v <= hi else [f"{what} {v:.6g}{unit} outside [{lo:g}, {hi:g}]"]


def max_problems(what, value, r, unit=""):
    """[] when value <= the row's max, else one problem naming what."""
    hi = bound(r, "max", what)
    v = finite(value, what)
    return [] if v <= hi else [f"{what} {v:.6g}{unit} above {hi:g}"]


def _edges(pair, what):
    if not isinstance(pair, (tuple, list)) or len(pair) != 2:
        raise DriverowsError(f"{what}: {pair!r} is not a (rise, fall) pair")
    rise, fall = finite(pair[0], f"{what} rise"), finite(pair[1], f"{what} fall")
    if rise <= 0 or fall <= 0:
        raise DriverowsError(f"{what}: a delay of {rise} / {fall} ns cannot be judged")
    return rise, fall


def worst_delay_ratio(cell, cell_worst, ref_worst, spec):
    """The cell's worst edge over its reference inverter's worst edge (each a (rise, fall) pair
    in ns, the worst over arcs: driverows.views.worst) at most the spec's worst_delay_ratio max."""
    ratio = slower_edge(_edges(cell_worst, cell)) / slower_edge(_edges(ref_worst, f"{cell}'s reference inverter"))
    return max_problems(f"{cell}: worst edge / its reference inverter's", ratio, row(spec, "worst_delay_ratio", cell))


def clock_point_edges(lib, cell):
    """((rise delay, fall delay), (rise transition, fall transition)) in ns of a clock cell's (or
    buffer's) A arc at the clock point, read off a parsed Liberty (bilinear in its tables)."""
    from checks.kit_compare import bilinear
    from driverows.characterise.runner import drive
    out = "Y" if "inv" in cell else "X"
    t, ax = lib[cell]["pins"][out]["A"], lib[cell]["axes"][(out, "A")]

    def at(k):
        return bilinear(*ax[k], t[k], CLOCK_SLEW_NS, CLOCK_LOAD_PF_PER_DRIVE * drive(cell))
    return (at("cell_rise"), at("cell_fall")), (at("rise_transition"), at("fall_transition"))


def clock_skew(cell, delays, transitions):
    """Rise over fall of the delays and of the transitions (each a (rise, fall) pair) within
    CLOCK_SKEW_MAX of 1, on either side."""
    out = []
    for term, pair in (("delay", delays), ("transition", transitions)):
        rise, fall = _edges(pair, f"{cell} {term}")
        if abs(rise / fall - 1) > CLOCK_SKEW_MAX:
            out.append(f"{cell}: rise / fall {term} {rise / fall:.4f}, more than {CLOCK_SKEW_MAX:.0%} from 1")
    return out


def delay_cell(cell, delays_by_corner, spec):
    """A delay cell's delay (ns, A -> X worse edge) at each corner ({corner name: ns}) inside
    its delay_<tt|ss>_ns row."""
    if not delays_by_corner:
        raise DriverowsError(f"{cell}: no corner's delay to judge")
    out = []
    for cname, d in delays_by_corner.items():
        out += window_problems(f"{cell} {cname}: delay", d, row(spec, f"delay_{cname.split('_')[0]}_ns", cell), " ns")
    return out


def antenna_diode(cell, cap_ff, area_um2, spec):
    """An antenna diode's DIODE capacitance (fF) and diffusion area (um2) inside their rows."""
    return (window_problems(f"{cell}: DIODE capacitance", cap_ff, row(spec, "capacitance_ff", cell), " fF")
            + window_problems(f"{cell}: diode area", area_um2, row(spec, "diode_area_um2", cell), " um2"))


def shifter_edge_ratio(cell, corner, edges_by_point, spec):
    """A level shifter's slower over faster A -> X edge at each table point ({point: (rise,
    fall)}) at most its edge_ratio max."""
    if not edges_by_point:
        raise DriverowsError(f"{cell} {corner}: no table point to judge")
    r = row(spec, "edge_ratio", cell)
    out = []
    for pt, pair in edges_by_point.items():
        rise, fall = _edges(pair, f"{cell} {corner} {pt}")
        out += max_problems(f"{cell} {corner} at {pt}: slower / faster edge", edge_ratio(rise, fall), r)
    return out


def shifter_min_lvpwr(cell, lowest_v, spec):
    """The lowest LVPWR (V) an up-shifter still switches at, at ss, at most its min_lvpwr_ss_v max."""
    return max_problems(f"{cell}: lowest switching LVPWR at ss", lowest_v, row(spec, "min_lvpwr_ss_v", cell), " V")


def sequential_limits(cell, corner, figures, spec):
    """Each of a sequential cell's figures (ns: driverows.views.seq_figures) at most its
    <figure>_ns row's max."""
    if not figures:
        raise DriverowsError(f"{cell} {corner}: no sequential figure to judge")
    out = []
    for key, v in figures.items():
        out += max_problems(f"{cell} {corner}: {key}", v, row(spec, f"{key}_ns", cell), " ns")
    return out
