"""The gates that judge a cell against its spec YAML rows, each held at its limit: a figure
placed just past the committed row (or the stated constant) must fail and one just inside must
pass, on each side the limit has; where a check ranges over corners, table points, cells or
supplies, one item placed past while the others sit inside must fail naming that item only. The
measured figures are synthetic or read off the committed Liberty files; the limits are read from
the committed spec YAML (design/), so a changed row or constant fails these tests. Nothing is
simulated."""
import math
import statistics

import pytest
import yaml

from checks import hysteresis, mc, spec_rows
from driverows import DESIGN_DIR, DriverowsError
from driverows.characterise import montecarlo
from driverows.characterise.liberty import lib_path, parse
from driverows.views import SEQ_LIMITS_NS, SHIFTER_POINTS, reference_inverter, seq_figures, shifter_edges, worst

STEP = 1e-3        # the smallest step a figure is moved across its limit: 1 ps, 1 mV, 0.001 of a ratio
MC_STEP = 1e-4     # mean +- 3 sigma this far past / inside a Monte Carlo row
SIDES = [(side, where) for side in ("low", "high") for where in ("past", "inside")]


def spec_of(cell):
    return yaml.safe_load((DESIGN_DIR / f"{cell}.yaml").read_text())["spec"]


def lib(corner):
    return parse(lib_path(corner))


def cases(kinds_sides, extra=("past", "inside")):
    """pytest params (kind, side, where) with ids kind-side-where."""
    return [pytest.param(k, s, w, id=f"{k}-{s}-{w}") for k, sides in kinds_sides.items() for s in sides for w in extra]


def beyond(row, side, where, step=STEP):
    """A value just past (outside) or just inside a row's bound on one side."""
    out = step if where == "past" else -step
    return row["min"] - out if side == "low" else row["max"] + out


# ---- worst_delay_ratio: the cell's worst edge over its reference inverter's ----

@pytest.mark.parametrize("kind,side,where", cases({"rise_worst": ["high"], "fall_worst": ["high"]}))
def test_worst_delay_ratio_at_its_limit(kind, side, where):
    """drvhv_nand2_1's worst edge set to (its spec row's max +- 0.001) x its reference inverter's
    worst edge (the tt Liberty's); the cell's worse edge is the rise (rise_worst) or the fall,
    and the inverter's the other one, so both maxima are taken in both orders. Past must fail,
    inside must pass."""
    cell = "drvhv_nand2_1"
    spec = spec_of(cell)
    ref = reference_inverter(cell)
    w = max(worst(ref, lib("tt_025C_3v30")))
    worst_ns = w * beyond(spec["worst_delay_ratio"], side, where)
    cell_pair = (worst_ns, 0.8 * worst_ns) if kind == "rise_worst" else (0.8 * worst_ns, worst_ns)
    ref_pair = (0.9 * w, w) if kind == "rise_worst" else (w, 0.9 * w)
    problems = spec_rows.worst_delay_ratio(cell, cell_pair, ref_pair, spec)
    assert bool(problems) == (where == "past"), problems


# ---- clock cells: rise and fall within CLOCK_SKEW_MAX of each other ----

def test_clock_skew_limit_is_the_datasheets():
    """The 5 % is stated in each clock cell's datasheet (the spec YAML has no row for it)."""
    assert spec_rows.CLOCK_SKEW_MAX == 0.05
    for cell in [f"drvhv_clk{k}_{d}" for k in ("inv", "buf") for d in (1, 2, 4, 8, 16)]:
        assert "within 5 % of each other at tt" in (DESIGN_DIR / f"{cell}.md").read_text(), cell


@pytest.mark.parametrize("kind,side,where", cases({"delay": ["low", "high"], "transition": ["low", "high"]}))
def test_clock_skew_at_its_limit(kind, side, where):
    """drvhv_clkbuf_4's fall delay and fall transition at the clock point (tt Liberty); one term's
    rise set to fall x (1 +- CLOCK_SKEW_MAX +- 0.0005): 1.0505 and 0.9495 fail, 1.0495 and 0.9505
    pass; the other term's rise equals its fall."""
    assert spec_rows.CLOCK_SKEW_MAX == 0.05     # the datasheets' 5 %
    cell = "drvhv_clkbuf_4"
    (_, fd), (_, ft) = spec_rows.clock_point_edges(lib("tt_025C_3v30"), cell)
    off = spec_rows.CLOCK_SKEW_MAX + (0.0005 if where == "past" else -0.0005)
    ratio = 1 + off if side == "high" else 1 - off
    delays = (fd * ratio, fd) if kind == "delay" else (fd, fd)
    transitions = (ft * ratio, ft) if kind == "transition" else (ft, ft)
    problems = spec_rows.clock_skew(cell, delays, transitions)
    if where == "past":
        assert len(problems) == 1 and f" {kind} " in problems[0], problems
    else:
        assert not problems, problems


# ---- drvhv_dlygate4: its delay inside delay_tt_ns and delay_ss_ns ----

DLY = "drvhv_dlygate4"
DLY_CORNERS = {"tt": "tt_025C_3v30", "ss": "ss_100C_3v30"}


@pytest.mark.parametrize("kind,side,where", cases({"tt": ["low", "high"], "ss": ["low", "high"]},
                                                   ("past", "inside", "one_bad")))
def test_delay_cell_at_its_limit(kind, side, where):
    """drvhv_dlygate4's delay at one corner placed 1 ps outside / inside its row's min or max:
    past fails, inside passes; one_bad: that corner past while the other sits at its row's typ,
    and the problem names that corner only."""
    spec = spec_of(DLY)
    row = spec[f"delay_{kind}_ns"]
    d = beyond(row, side, "inside" if where == "inside" else "past")
    delays = {DLY_CORNERS[kind]: d}
    if where == "one_bad":
        other = "ss" if kind == "tt" else "tt"
        delays[DLY_CORNERS[other]] = spec[f"delay_{other}_ns"]["typ"]
    problems = spec_rows.delay_cell(DLY, delays, spec)
    if where == "inside":
        assert not problems, problems
    else:
        assert len(problems) == 1 and DLY_CORNERS[kind] in problems[0], problems


# ---- drvhv_diode_2: capacitance and diode area inside their rows ----

@pytest.mark.parametrize("kind,side,where", cases({"capacitance": ["low", "high"], "area": ["low", "high"]}))
def test_antenna_diode_at_its_limit(kind, side, where):
    """drvhv_diode_2's DIODE capacitance (fF) or diode area (um2) placed 0.001 outside / inside
    its row's min or max, the other figure at its row's middle: past fails, inside passes."""
    cell = "drvhv_diode_2"
    spec = spec_of(cell)
    mid = {k: (spec[r]["min"] + spec[r]["max"]) / 2 for k, r in (("capacitance", "capacitance_ff"),
                                                                   ("area", "diode_area_um2"))}
    mid[kind] = beyond(spec["capacitance_ff" if kind == "capacitance" else "diode_area_um2"], side, where)
    problems = spec_rows.antenna_diode(cell, mid["capacitance"], mid["area"], spec)
    if where == "past":
        assert len(problems) == 1 and ("capacitance" if kind == "capacitance" else "area") in problems[0], problems
    else:
        assert not problems, problems


# ---- level shifters: edge ratio and the lowest switching LVPWR ----

@pytest.mark.parametrize("kind,side,where", cases({"rise_slower": ["high"], "fall_slower": ["high"]},
                                                   ("past", "inside", "one_bad")))
def test_shifter_edge_ratio_at_its_limit(kind, side, where):
    """drvhv_lsup_1 at tt: at a table point its slower edge set to (edge_ratio max +- 0.001) x
    its faster edge (the tt Liberty's faster edge there), the rise or the fall the slower one.
    Past (every point past) fails, inside passes; one_bad: the first point past, the second as
    the Liberty has it (inside), and the problem names the first point only."""
    cell, corner = "drvhv_lsup_1", "tt_025C_3v30_lv1v80"
    spec = spec_of(cell)
    got = lib(corner)
    edges = {}
    for k, pt in enumerate(SHIFTER_POINTS):
        if where == "one_bad" and k > 0:
            edges[pt] = shifter_edges(cell, got, pt)
            continue
        fast = min(shifter_edges(cell, got, pt))
        slow = fast * beyond(spec["edge_ratio"], side, "inside" if where == "inside" else "past")
        edges[pt] = (slow, fast) if kind == "rise_slower" else (fast, slow)
    problems = spec_rows.shifter_edge_ratio(cell, corner, edges, spec)
    if where == "inside":
        assert not problems, problems
    elif where == "past":
        assert len(problems) == len(SHIFTER_POINTS), problems
    else:
        assert len(problems) == 1 and str(SHIFTER_POINTS[0]) in problems[0], problems


@pytest.mark.parametrize("kind,side,where", cases({"min_lvpwr": ["high"]}))
def test_shifter_min_lvpwr_at_its_limit(kind, side, where):
    """Each up-shifter's lowest switching LVPWR at ss set 1 mV above / below its min_lvpwr_ss_v
    max: above fails, below passes."""
    for cell in ("drvhv_lsup_1", "drvhv_lsup_4"):
        spec = spec_of(cell)
        problems = spec_rows.shifter_min_lvpwr(cell, beyond(spec["min_lvpwr_ss_v"], side, where), spec)
        assert bool(problems) == (where == "past"), (cell, problems)


# ---- sequential cells: each figure at most its row's max ----

SEQ_KINDS = {k: ["high"] for k in SEQ_LIMITS_NS}


# the stated limits (ns), which `make views` writes into each sequential cell's spec YAML
STATED_SEQ_LIMITS_NS = {"clk_to_q": 2.5, "setup": 1.5, "hold": 1.0, "recovery": 1.5, "removal": 1.0,
                        "min_pulse_width": 1.5}


def test_sequential_limits_are_the_stated_ones():
    assert SEQ_LIMITS_NS == STATED_SEQ_LIMITS_NS


@pytest.mark.parametrize("kind,side,where", cases(SEQ_KINDS))
def test_sequential_figure_at_its_limit(kind, side, where):
    """drvhv_dfrtp_1's figures as the tt Liberty has them, one of them set 1 ps above / below
    its <figure>_ns row's max: above fails naming that figure only, below passes."""
    cell, corner = "drvhv_dfrtp_1", "tt_025C_3v30"
    spec = spec_of(cell)
    assert spec[f"{kind}_ns"]["max"] == SEQ_LIMITS_NS[kind] == STATED_SEQ_LIMITS_NS[kind]
    fig = seq_figures(cell, lib(corner))
    assert set(fig) == set(SEQ_LIMITS_NS)
    fig[kind] = beyond(spec[f"{kind}_ns"], side, where)
    problems = spec_rows.sequential_limits(cell, corner, fig, spec)
    if where == "past":
        assert len(problems) == 1 and f": {kind} " in problems[0], problems
    else:
        assert not problems, problems


# ---- Schmitt thresholds (checks/hysteresis.py judge) ----

SCHMITT = "drvhv_schmitt_1"
SCHMITT_CORNERS = {"3v3": ("tt_025C_3v30", "ss_100C_3v30"), "5v0": ("tt_025C_5v00", "ss_100C_5v00")}
SCHMITT_KINDS = {f"{t}_{s}": (["low"] if t == "hysteresis" else ["low", "high"])
                 for s in ("3v3", "5v0") for t in ("vt_plus", "vt_minus", "hysteresis")}


def _mid(r):
    return (r["min"] + r["max"]) / 2


def schmitt_th(spec, kind, side, where):
    """Thresholds with one term (VT+, VT- or the hysteresis) 1 mV past / inside its limit and
    the other terms inside theirs."""
    term, supply = kind.rsplit("_", 1)
    plus, minus, hmin = spec[f"vt_plus_{supply}"], spec[f"vt_minus_{supply}"], spec["hysteresis_min_v"][supply]
    if term == "vt_plus":
        vp = beyond(plus, side, where)
        vm = min(_mid(minus), vp - hmin - 0.05)
    elif term == "vt_minus":
        vm = beyond(minus, side, where)
        vp = max(_mid(plus), vm + hmin + 0.05)
    else:
        c, h = (_mid(plus) + _mid(minus)) / 2, hmin + (-STEP if where == "past" else STEP)
        vp, vm = c + h / 2, c - h / 2
    return {"vt_plus": vp, "vt_minus": vm}


@pytest.mark.parametrize("kind,side,where", cases(SCHMITT_KINDS, ("past", "inside", "one_bad")))
def test_schmitt_thresholds_at_their_limits(kind, side, where):
    """drvhv_schmitt_1's spec rows at 3.3 V and 5 V: VT+ or VT- 1 mV outside / inside its window
    (either side), or VT+ - VT- 1 mV below / above hysteresis_min_v, the other terms inside: past
    fails naming that term, inside passes. one_bad (judge_corners): tt inside at the windows'
    middles, ss past, and the problem names ss only."""
    spec = spec_of(SCHMITT)
    term, supply = kind.rsplit("_", 1)
    tt, ss = SCHMITT_CORNERS[supply]
    th = schmitt_th(spec, kind, side, "inside" if where == "inside" else "past")
    if where == "one_bad":
        good = {"vt_plus": _mid(spec[f"vt_plus_{supply}"]), "vt_minus": _mid(spec[f"vt_minus_{supply}"])}
        problems = hysteresis.judge_corners(SCHMITT, {tt: good, ss: th}, spec)
    else:
        problems = hysteresis.judge(SCHMITT, ss, th, spec, supply)
    if where == "inside":
        assert not problems, problems
    else:
        assert len(problems) == 1 and f" {ss}: {term.replace('hysteresis', 'hysteresis ')}" in problems[0], problems
        assert tt not in problems[0]


# ---- Monte Carlo (checks/mc.py judge): mean +- 3 sigma inside mc_vth_<supply>, mc_delay_<supply>_ns ----

MC_KINDS = {f"{fig}_{s}": ["low", "high"] for s in montecarlo.SUPPLIES for fig in mc.FIGURES}
MC_CELLS = ["drvhv_inv_1", "drvhv_nand2_1", "drvhv_dfrtp_1"]


def mc_key(fig, supply):
    return f"mc_{fig}_{supply}" + ("_ns" if fig == "delay" else "")


def three(m, s):
    """Three samples whose mean is m and whose sample standard deviation is s."""
    return [m - s, m, m + s]


def mc_samples(spec, supply, fig=None, side=None, d=0.0):
    """Samples of both figures at the middle of their rows (sigma 1/12 of the row); with fig and
    side, that figure's mean - 3 sigma (low) or mean + 3 sigma (high) placed d past its bound."""
    cols = {}
    for f in mc.FIGURES:
        r = spec[mc_key(f, supply)]
        s = (r["max"] - r["min"]) / 12
        m = _mid(r)
        if f == fig:
            m = r["max"] + d - 3 * s if side == "high" else r["min"] - d + 3 * s
        cols[f] = three(m, s)
    return [{f: cols[f][k] for f in cols} for k in range(3)]


@pytest.mark.parametrize("kind,side,where", cases(MC_KINDS))
def test_mc_row_at_its_limit(kind, side, where):
    """drvhv_inv_1's committed Monte Carlo rows: three samples of one figure whose mean - 3 sigma
    (low) or mean + 3 sigma (high) lies 1e-4 past / inside the row (montecarlo.stats computes
    it), the other figure in the middle of its row. Past fails, inside passes. The factor is
    pinned: in the past case mean +- 2.9 sigma is still inside, in the inside case mean +- 3.1
    sigma is already past."""
    cell = "drvhv_inv_1"
    fig, supply = kind.rsplit("_", 1)
    spec = mc.spec_rows(cell)
    r = spec[mc_key(fig, supply)]
    d = MC_STEP if where == "past" else -MC_STEP
    samples = mc_samples(spec, supply, fig, side, d)
    m, s, lo3, hi3 = montecarlo.stats([x[fig] for x in samples])
    assert s == pytest.approx(statistics.stdev([x[fig] for x in samples])) and s > 0
    if side == "high":
        assert hi3 - r["max"] == pytest.approx(d, abs=1e-7) and hi3 == pytest.approx(m + 3 * s)
        assert (m + 2.9 * s <= r["max"]) if where == "past" else (m + 3.1 * s > r["max"])
    else:
        assert r["min"] - lo3 == pytest.approx(d, abs=1e-7) and lo3 == pytest.approx(m - 3 * s)
        assert (m - 2.9 * s >= r["min"]) if where == "past" else (m - 3.1 * s < r["min"])
    verdict = {row[0]: row[-1] for row in mc.judge(cell, supply, samples, spec)}
    assert verdict == {f: (f != fig or where == "inside") for f in mc.FIGURES}, verdict


@pytest.mark.parametrize("kind,side,where", cases(MC_KINDS, ("one_bad",)))
def test_mc_one_bad_cell_and_supply(kind, side, where, tmp_path):
    """write_report over three cells at both supplies, every figure in the middle of its row
    except drvhv_nand2_1's at this kind's supply, whose figure lies 1e-4 past its row on this
    side: the report lists that cell, supply and figure only."""
    fig, supply = kind.rsplit("_", 1)
    bad_cell = "drvhv_nand2_1"
    results = {}
    for cell in MC_CELLS:
        spec = mc.spec_rows(cell)
        for sup in montecarlo.SUPPLIES:
            hit = (cell, sup) == (bad_cell, supply)
            results[(cell, sup)] = mc_samples(spec, sup, fig if hit else None, side, MC_STEP)
    bad = mc.write_report(results, 3, tmp_path / "mc.md")
    assert len(bad) == 1 and bad[0].startswith(f"{bad_cell} {supply} {mc.FIGURES[fig][0]}:"), bad


# ---- a figure that cannot be judged fails the check ----

def unjudgeable_calls(bad):
    """One call of each verdict with `bad` as a measured figure."""
    return {
        "worst_delay_ratio": lambda: spec_rows.worst_delay_ratio("drvhv_nand2_1", (bad, 0.2), (0.2, 0.2),
                                                                 spec_of("drvhv_nand2_1")),
        "clock_skew": lambda: spec_rows.clock_skew("drvhv_clkbuf_4", (0.4, bad), (0.2, 0.2)),
        "delay_cell": lambda: spec_rows.delay_cell(DLY, {"tt_025C_3v30": bad}, spec_of(DLY)),
        "antenna_diode": lambda: spec_rows.antenna_diode("drvhv_diode_2", bad, 1.0, spec_of("drvhv_diode_2")),
        "shifter_edge_ratio": lambda: spec_rows.shifter_edge_ratio("drvhv_lsup_1", "tt", {(2, 2): (bad, 0.4)},
                                                                   spec_of("drvhv_lsup_1")),
        "shifter_min_lvpwr": lambda: spec_rows.shifter_min_lvpwr("drvhv_lsup_1", bad, spec_of("drvhv_lsup_1")),
        "sequential_limits": lambda: spec_rows.sequential_limits("drvhv_dfrtp_1", "tt", {"setup": bad},
                                                                 spec_of("drvhv_dfrtp_1")),
        "hysteresis": lambda: hysteresis.judge(SCHMITT, "tt_025C_3v30", {"vt_plus": bad, "vt_minus": 1.3},
                                               spec_of(SCHMITT), "3v3"),
        "mc": lambda: mc.judge("drvhv_inv_1", "3v3", [{"vth": 1.6, "delay": bad}, {"vth": 1.6, "delay": 0.2}],
                               mc.spec_rows("drvhv_inv_1")),
    }


@pytest.mark.parametrize("verdict", list(unjudgeable_calls(None)))
@pytest.mark.parametrize("bad", [None, math.nan, math.inf, "1.0"], ids=["none", "nan", "inf", "text"])
def test_a_figure_that_cannot_be_judged_raises(verdict, bad):
    """None, NaN, an infinity or a string as a measured figure raises in every verdict rather
    than passing."""
    with pytest.raises(DriverowsError):
        unjudgeable_calls(bad)[verdict]()


MISSING = {
    "worst_delay_ratio": lambda: spec_rows.worst_delay_ratio("drvhv_nand2_1", (0.2, 0.2), (0.2, 0.2), {}),
    "delay_cell_bound": lambda: spec_rows.delay_cell(DLY, {"tt_025C_3v30": 1.0}, {"delay_tt_ns": {"max": 2}}),
    "delay_cell_empty": lambda: spec_rows.delay_cell(DLY, {}, spec_of(DLY)),
    "antenna_diode": lambda: spec_rows.antenna_diode("drvhv_diode_2", 1.0, 1.0, {"capacitance_ff": None}),
    "shifter_edge_ratio_empty": lambda: spec_rows.shifter_edge_ratio("drvhv_lsup_1", "tt", {}, spec_of("drvhv_lsup_1")),
    "shifter_min_lvpwr": lambda: spec_rows.shifter_min_lvpwr("drvhv_lsdn_1", 1.0, spec_of("drvhv_lsdn_1")),
    "sequential_empty": lambda: spec_rows.sequential_limits("drvhv_dfrtp_1", "tt", {}, spec_of("drvhv_dfrtp_1")),
    "sequential_row": lambda: spec_rows.sequential_limits("drvhv_dfrtp_1", "tt", {"clk_to_q": 1.0}, {}),
    "hysteresis_row": lambda: hysteresis.judge(SCHMITT, "tt_025C_3v30", {"vt_plus": 2.1, "vt_minus": 1.3},
                                               {k: v for k, v in spec_of(SCHMITT).items() if k != "hysteresis_min_v"},
                                               "3v3"),
    "hysteresis_supply": lambda: hysteresis.judge(SCHMITT, "tt_025C_3v30", {"vt_plus": 2.1, "vt_minus": 1.3},
                                                  spec_of(SCHMITT), "1v8"),
    "hysteresis_threshold": lambda: hysteresis.judge(SCHMITT, "tt_025C_3v30", {"vt_plus": 2.1}, spec_of(SCHMITT),
                                                     "3v3"),
    "hysteresis_corners_empty": lambda: hysteresis.judge_corners(SCHMITT, {}, spec_of(SCHMITT)),
    "mc_bound": lambda: mc.judge("drvhv_inv_1", "3v3", [{"vth": 1.6, "delay": 0.2}] * 2,
                                 dict(mc.spec_rows("drvhv_inv_1"), mc_delay_3v3_ns={"max": 1.0})),
    "mc_row": lambda: mc.judge("drvhv_inv_1", "5v0", [{"vth": 1.6, "delay": 0.2}] * 2,
                               {k: v for k, v in mc.spec_rows("drvhv_inv_1").items() if k != "mc_vth_5v0"}),
    "mc_one_sample": lambda: mc.judge("drvhv_inv_1", "3v3", [{"vth": 1.6, "delay": 0.2}], mc.spec_rows("drvhv_inv_1")),
}


@pytest.mark.parametrize("case", list(MISSING))
def test_a_missing_row_raises(case):
    """A spec without the row a verdict needs, a row without its bound, or nothing to judge
    raises rather than passing."""
    with pytest.raises(DriverowsError):
        MISSING[case]()
