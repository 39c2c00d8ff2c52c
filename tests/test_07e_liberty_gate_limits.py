"""The Liberty's gates held at their limits: the recheck of a fresh simulation against the table
(checks.libcheck), the leakage bound and the spec rows of a supply, the Liberty-only rules
(checks.liberty_rules: limits, capacitance per edge, the non-unate default, the worst data
pattern), and the gates of the characterisation itself (settled energy windows, a written
leakage state, a tie's limit, the table limit, the capacitance lines, the spec's order, the
committed-against-fresh comparison, the process index).

Each case places a value just past a coded limit (the check fails) or just inside it (it
passes), on every side the limit has; a check over several items also gets one bad item among
good ones, which it must name alone. The limit is always the product's (a constant, a spec
row, the file's own max_transition); the cases move the value, never the limit, and assert the
limit is still the one our specification states. Nothing here simulates: values are synthetic
or come from in-memory copies of the committed Liberty files and spec YAML."""
import copy
import functools
import inspect
import math
import re

import pytest
import yaml

from checks import libcheck
from checks import liberty_rules as rules
from driverows import DESIGN_DIR, DriverowsError, registry
from driverows.characterise import combinational, liberty, runner, sequential
from driverows.characterise.liberty import lib_path, parse

TT, TT_LV, TT_5V = "tt_025C_3v30", "tt_025C_3v30_lv1v80", "tt_025C_5v00"
NS = 1e-4          # "just" for a time: 0.1 ps
MV = 1e-3          # "just" for a voltage: 1 mV
SIDE = {"high": 1, "low": -1}


def ids(kinds, over=False):
    """pytest params (kind, side, where) for {kind: [sides]}: past and inside on each side, and
    one_bad where the check ranges over several items."""
    out = []
    for kind, sides in kinds.items():
        for side in sides:
            for where in ("past", "inside") + (("one_bad",) if over else ()):
                out.append(pytest.param(kind, side, where, id=f"{kind}-{side}-{where}"))
    return out


def ulp(x, digits=4):
    """One unit in the last of `digits` significant digits of x (the Liberty writes 4)."""
    return 10.0 ** (math.floor(math.log10(abs(x))) - digits + 1)


def off(x, units, digits=4):
    """x moved by `units` of its last significant digit; x must not sit on a power of ten, where
    the digit below is ten times finer (the caller's value is checked, not assumed)."""
    assert abs(x) / ulp(x, digits) != 10 ** (digits - 1), f"{x} sits on a power of ten: pick another value"
    return x + units * ulp(x, digits)


# just past / just inside an equality at the Liberty's digits: half a unit of the last digit
# is where the rounding turns, so 0.51 of a unit is past and 0.49 inside
DIGIT_STEP = {"past": 0.51, "inside": 0.49}


@functools.lru_cache(maxsize=None)
def _committed(corner):
    return rules.load(lib_path(corner))


def lib(corner, *cells):
    """A deep copy of the parsed committed Liberty (the named cells, or all): damage stays in memory."""
    got = _committed(corner)
    return copy.deepcopy({c: got[c] for c in cells} if cells else got)


@functools.lru_cache(maxsize=None)
def _caps():
    return libcheck.tt_input_caps()


def spec_rows(cell):
    return yaml.safe_load((DESIGN_DIR / f"{cell}.yaml").read_text())["spec"]


# ======================================================================================
# 1. the recheck: |table - simulated| <= TOLERANCE of simulated (a constraint: or one step)
# ======================================================================================
STEP_NS = 4.0 / 2 ** 9             # our search step: 4 ns over 9 halvings (7.8 ps)
DELAY_KEYS = ("cell_rise", "cell_fall")
CONSTRAINT_KEYS = ("setup_rising rise_constraint", "hold_falling rise_constraint")
# a simulated value per kind at which that kind's term governs the allowance (both signs of a
# constraint: a hold time is often negative)
RECHECK_SIMS = {"delay": (0.3,), "constraint_relative": (0.5, -0.5), "constraint_step": (0.02, -0.02)}
RECHECK_KEYS = {"delay": DELAY_KEYS, "constraint_relative": CONSTRAINT_KEYS, "constraint_step": CONSTRAINT_KEYS}


def _recheck_table(kind, side, where, sim):
    """A table value just past / inside the allowance of `sim` on `side` (above / below it)."""
    if kind == "constraint_step":
        d = sequential.step_ns() + (NS if where == "past" else -NS)
    else:      # x1.105 / x1.095 above, x0.895 / x0.905 below
        d = abs(sim) * (libcheck.TOLERANCE + (0.005 if where == "past" else -0.005))
    return sim + SIDE[side] * d


def _recheck_entry(key, kind, side, where, sim):
    allowed = libcheck.allowance(key, sim)
    if kind == "constraint_step":
        assert allowed == sequential.step_ns() > libcheck.TOLERANCE * abs(sim)    # the step governs
    else:
        assert allowed == libcheck.TOLERANCE * abs(sim)
        if kind == "constraint_relative":
            assert allowed > sequential.step_ns()                              # the relative term governs
    return _recheck_table(kind, side, where, sim), sim, allowed


@pytest.mark.parametrize("kind, side, where", ids(
    {"delay": ["low", "high"], "constraint_relative": ["low", "high"], "constraint_step": ["low", "high"]},
    over=True))
def test_recheck_at_its_limit(kind, side, where):
    """A table entry (cell_rise and cell_fall; a setup and a hold constraint) placed just past
    or just inside its allowance from the simulated value, above and below it: past fails,
    inside passes. one_bad: a cell's four rechecked entries all inside, one past: the verdict
    names that entry alone."""
    assert libcheck.TOLERANCE == 0.10
    assert sequential.ROUNDS == 9 and sequential.step_ns() == STEP_NS
    for sim in RECHECK_SIMS[kind]:
        if where != "one_bad":
            for key in RECHECK_KEYS[kind]:
                table, s, allowed = _recheck_entry(key, kind, side, where, sim)
                assert libcheck.recheck_ok(table, s, allowed) == (where == "inside"), (key, table, s, allowed)
                bad = libcheck.recheck_problems({key: (table, s, allowed)})
                assert bool(bad) == (where == "past") and all(b.startswith(f"{key}:") for b in bad), bad
            continue
        for bad_key in RECHECK_KEYS[kind]:
            got = {}
            for key in DELAY_KEYS + CONSTRAINT_KEYS:     # the other entries: inside on the same side
                k = kind if key in RECHECK_KEYS[kind] else ("delay" if key in DELAY_KEYS else "constraint_relative")
                got[key] = _recheck_entry(key, k, side, "past" if key == bad_key else "inside",
                                          sim if k == kind else RECHECK_SIMS[k][0])
            bad = libcheck.recheck_problems(got)
            assert len(bad) == 1 and bad[0].startswith(f"{bad_key}:"), (bad_key, bad)


@pytest.mark.parametrize("args", [(None, 0.3, 0.03), (0.3, float("nan"), 0.03), (0.3, 0.3, None),
                                  (0.3, 0.3, -0.01), ("0.3", 0.3, 0.03)])
def test_recheck_verdict_refuses_what_it_cannot_judge(args):
    """A table value, simulated value or allowance missing, NaN, a string, or a negative
    allowance: the verdict raises rather than pass."""
    with pytest.raises(DriverowsError):
        libcheck.recheck_ok(*args)


def test_recheck_allowance_refuses_an_unknown_entry_and_no_entries():
    """An entry the recheck has no allowance for, a NaN simulation, or nothing to judge: errors."""
    with pytest.raises(DriverowsError, match="no allowance"):
        libcheck.allowance("rise_power", 0.3)
    with pytest.raises(DriverowsError):
        libcheck.allowance("cell_rise", float("nan"))
    with pytest.raises(DriverowsError, match="no entry"):
        libcheck.recheck_problems({})


# ======================================================================================
# 2. leakage: 1 nA per input state at tt (LEAK_LIMIT_A), and the spec rows of a supply
# ======================================================================================
def _leaks(corner):
    return {c: list(g["leakage_states"].items()) for c, g in _committed(corner).items() if g.get("leakage_states")}


@pytest.mark.parametrize("kind, side, where", ids({"leakage": ["high"]}, over=True))
def test_leakage_bound_at_its_limit(kind, side, where):
    """A state drawing 1.001 nA (as nW at the tt supply) fails, 0.999 nA passes. one_bad: every
    state of every cell of the committed tt file (all well under), one state of one cell
    raised to 1.001 nA: that cell and state are named, nothing else."""
    assert libcheck.LEAK_LIMIT_A == 1e-9
    vdd = runner.corner(TT)["vdd"]
    assert vdd == 3.3
    nw = lambda factor: libcheck.LEAK_LIMIT_A * factor * vdd * 1e9  # noqa: E731
    if where != "one_bad":
        got = libcheck.leak_problems({"drvhv_nand2_1": [("!A & !B", nw(0.5)),
                                                        ("A & B", nw(1.001 if where == "past" else 0.999))]}, vdd)
        assert len(got) == (where == "past"), got
        assert all(g.startswith("drvhv_nand2_1: ") and "state A & B " in g for g in got), got
        return
    leaks = _leaks(TT)
    assert not libcheck.leak_problems(leaks, vdd)
    for cell, state in (("drvhv_nand2_1", "A & !B"), ("drvhv_dfrtp_1", None), ("drvhv_tiehi", "")):
        damaged = copy.deepcopy(leaks)
        k = 0 if state is None else [s for s, _ in damaged[cell]].index(state)
        state = damaged[cell][k][0]
        damaged[cell][k] = (state, nw(1.001))
        got = libcheck.leak_problems(damaged, vdd)
        assert len(got) == 1 and got[0].startswith(f"{cell}: ") and \
            f"in state {state or '(the only one)'} (" in got[0], got


def test_a_level_shifter_state_is_judged_by_its_total(tmp_path):
    """A copy of the tt 1.8 V file with lsup_1's state !A at 0.6 nA on each supply (1.2 nA in
    all, each share under 1 nA): the state is over the bound, and only it."""
    vdd = runner.corner(TT_LV)["vdd"]
    text = lib_path(TT_LV).read_text()
    head, rest = text.split("  cell (drvhv_lsup_1) {", 1)
    body, tail = rest.split("\n  cell (", 1)
    body = re.sub(r'(leakage_power \(\) \{ when : "!A"; value : )[-0-9.eE+]+',
                  lambda m: f"{m.group(1)}{0.6 * vdd:.4g}", body)
    out = tmp_path / lib_path(TT_LV).name
    out.write_text(head + "  cell (drvhv_lsup_1) {" + body + "\n  cell (" + tail)
    got = parse(out)
    assert got["drvhv_lsup_1"]["leakage_states"]["!A"] == pytest.approx(1.2 * vdd)
    assert max(got["drvhv_lsup_1"]["leakage"]) < libcheck.LEAK_LIMIT_A * 1e9 * vdd
    probs = libcheck.leak_problems({c: list(g["leakage_states"].items()) for c, g in got.items()}, vdd)
    assert len(probs) == 1 and probs[0].startswith("drvhv_lsup_1: ") and "state !A " in probs[0], probs


@pytest.mark.parametrize("cells", [{"drvhv_inv_1": [("!A", float("nan"))]}, {"drvhv_inv_1": []},
                                   {"drvhv_inv_1": [("!A", None)]}])
def test_leakage_bound_refuses_what_it_cannot_judge(cells):
    """A state's leakage NaN or missing, or a cell with no state: the bound raises rather than pass."""
    with pytest.raises(DriverowsError):
        libcheck.leak_problems(cells, 3.3)


SUPPLIES = (("3v3", TT), ("5v0", TT_5V))
ROW_CELLS = ("drvhv_buf_2", "drvhv_inv_1", "drvhv_mux2_1", "drvhv_nand2_1", "drvhv_nor2_1")


def _set_worst_leak(c, nw):
    """The cell's worst input state set to nw (nW), in the per-state totals and the shares."""
    states = c["leakage_states"]
    worst = max(states, key=states.get)
    k = c["leakage"].index(states[worst])
    states[worst] = c["leakage"][k] = nw


def _set_main_delay(cells, cell, ns):
    """The cell's main-arc tables scaled so that its delay at the Monte Carlo point is `ns`."""
    from driverows.characterise import montecarlo
    meta = registry.load(cell).CELL
    d = libcheck.main_arc_delay(cells, cell, _caps()[cell])
    out = combinational.arcs(meta)[0][1]
    tabs = cells[cell]["pins"][out][montecarlo.main_pin(meta)]
    for k in ("cell_rise", "cell_fall"):
        tabs[k] = [[v * ns / d for v in row] for row in tabs[k]]
    assert libcheck.main_arc_delay(cells, cell, _caps()[cell]) == pytest.approx(ns, rel=1e-9)


def _place_row(cells, cell, supply, vdd, kind, side, where):
    rows = spec_rows(cell)
    if kind == "leakage_row":
        limit = rows[f"leakage_{supply}_na"]["max"]
        _set_worst_leak(cells[cell], limit * (1.001 if where == "past" else 0.999) * vdd)
    else:
        win = rows[f"mc_delay_{supply}_ns"]
        limit = win["max"] if side == "high" else win["min"]
        _set_main_delay(cells, cell, limit * (1 + SIDE[side] * (0.001 if where == "past" else -0.001)))


@pytest.mark.parametrize("kind, side, where", ids({"leakage_row": ["high"], "mc_delay": ["low", "high"]}, over=True))
def test_supply_rows_at_their_limits(kind, side, where):
    """Each cell's spec rows of a supply (3.3 V against the tt file, 5 V against the tt 5 V
    file): its worst state just above / below leakage_<supply>_na's max, its main arc at the
    Monte Carlo point just outside / inside mc_delay_<supply>_ns at each end (x1.001 / x0.999
    of the committed row). one_bad: five logic cells as committed (all meet their rows), one
    damaged: only it is named."""
    for supply, corner in SUPPLIES:
        vdd = runner.corner(corner)["vdd"]
        assert not libcheck.supply_rows(lib(corner, *ROW_CELLS), supply, vdd, _caps())
        targets = ROW_CELLS if where == "one_bad" else ("drvhv_inv_1", "drvhv_mux2_1")
        for cell in targets:
            cells = lib(corner, *ROW_CELLS) if where == "one_bad" else lib(corner, cell)
            _place_row(cells, cell, supply, vdd, kind, side, "inside" if where == "inside" else "past")
            got = libcheck.supply_rows(cells, supply, vdd, _caps())
            if where == "inside":
                assert not got, got
                continue
            word = "leaks" if kind == "leakage_row" else "main arc"
            assert len(got) == 1 and got[0].startswith(f"{cell}: {word}"), (supply, cell, got)


def test_supply_rows_refuse_a_leakage_that_is_not_a_number():
    """inv_1's worst state NaN in a copy of the tt file: a problem, not a pass."""
    cells = lib(TT, "drvhv_inv_1")
    _set_worst_leak(cells["drvhv_inv_1"], float("nan"))
    got = libcheck.supply_rows(cells, "3v3", 3.3, _caps())
    assert len(got) == 1 and "not a number" in got[0], got


# ======================================================================================
# 3. checks.liberty_rules
# ======================================================================================
LIMIT_PINS = (("drvhv_inv_1", "Y"), ("drvhv_fa_1", "SUM"), ("drvhv_dfrbp_1", "Q_N"), ("drvhv_mux2_1", "X"))
LIMIT_CELLS = ("drvhv_dfrbp_1", "drvhv_fa_1", "drvhv_ha_1", "drvhv_inv_1", "drvhv_mux2_1")


def _default_max_transition(corner):
    return float(re.search(r"default_max_transition : ([0-9.eE+-]+);", lib_path(corner).read_text()).group(1))


def _transition_group(c, pin):
    """(axes key, table name, table) of the pin's first default group's transition table."""
    rel = next(iter(c["pins"][pin]))
    t = "rise_transition" if "rise_transition" in c["pins"][pin][rel] else "fall_transition"
    return (pin, rel), t, c["pins"][pin][rel][t]


def _place_limit(c, pin, kind, where):
    """One of the pin's values placed at its limit: a transition entry at a load within
    max_capacitance (transition), max_capacitance at the load of an entry over max_transition
    (cap_vs_transition), or max_capacitance beyond the largest load (max_capacitance)."""
    key, t, tab = _transition_group(c, pin)
    loads = c["axes"][key][t][1]
    limit, cap = c["max_transition"][pin], c["max_capacitance"][pin]
    if kind == "transition":
        j = max(k for k, x in enumerate(loads) if x <= cap)
        tab[-1][j] = limit + NS if where == "past" else limit
    elif kind == "cap_vs_transition":
        j = 3
        tab[-1][j] = limit + NS
        c["max_capacitance"][pin] = loads[j] if where == "past" else off(loads[j], -1)
    else:
        c["max_capacitance"][pin] = off(loads[-1], 1) if where == "past" else loads[-1]


@pytest.mark.parametrize("kind, side, where", ids(
    {"transition": ["high"], "cap_vs_transition": ["high"], "max_capacitance": ["high"]}, over=True))
def test_limits_at_their_limits(kind, side, where):
    """limits() on copies of the committed tt file: a transition entry 0.1 ps above the pin's
    max_transition at a load within max_capacitance fails, one at it passes; max_capacitance
    at the load of an entry over max_transition fails, one load digit below it passes;
    max_capacitance one digit beyond the largest load fails, at it passes. one_bad: five cells
    (two with two outputs) as committed, one pin damaged: only that pin is named."""
    default = _default_max_transition(TT)
    assert default == runner.axes(1)[0][-1] == 3.2
    assert not rules.limits(lib(TT, *LIMIT_CELLS), default)
    for name, pin in LIMIT_PINS:
        cells = lib(TT, *LIMIT_CELLS) if where == "one_bad" else lib(TT, name)
        assert cells[name]["max_transition"][pin] == default
        _place_limit(cells[name], pin, kind, "inside" if where == "inside" else "past")
        got = rules.limits(cells, default)
        if where == "inside":
            assert not got, got
            continue
        word = "beyond the largest load" if kind == "max_capacitance" else "> max_transition"
        assert got and all(re.match(rf"{name} {pin}[ :]", g) and word in g for g in got), (name, pin, got)
        if kind != "max_capacitance":
            assert len(got) == 1, got


# ---- capacitance per edge (pin_edges) ----
EDGE_CELLS = ("drvhv_inv_1", "drvhv_mux2_1", "drvhv_nand2_1", "drvhv_nor2_1")
EDGE_PINS = (("drvhv_inv_1", "A"), ("drvhv_mux2_1", "S"), ("drvhv_nor2_1", "B"))


def _fresh(cells):
    """Results of a fresh run that agree with the Liberty copy: each pin's edges as written."""
    return {n: {"pincap_edges": dict(c["pincap_edges"])} for n, c in cells.items()}


def _split(m, d, order):
    """(rise, fall) around a mean m, apart by d of it; order 1 puts the larger on the fall."""
    hi, lo = m * (1 + d / 2), m * (1 - d / 2)
    return (hi, lo) if order == 0 else (lo, hi)


def _write_edges(c, pin, r, f):
    """The pin as cap_lines writes rise and fall apart: capacitance the larger, both edges."""
    c["pincap"][pin] = float(liberty.num(max(r, f)))
    c["pincap_edges"][pin] = (float(liberty.num(r)), float(liberty.num(f)))


def _place_edges(cells, results, name, pin, kind, side, where, order):
    c = cells[name]
    m = c["pincap"][pin]
    if kind == "cap_agree":
        # high: the Liberty writes one capacitance, the fresh edges differ by just over / under
        # CAP_AGREE; low: it writes both edges, they differ by just under / over
        past = where == "past"
        d = liberty.CAP_AGREE * (1.001 if past == (side == "high") else 0.999)
        r, f = _split(m, d, order)
        results[name]["pincap_edges"][pin] = (r, f)
        if side == "low":
            _write_edges(c, pin, r, f)
        return
    if kind == "edge_digits":       # both edges written 10 % apart; one of them moved off the fresh value
        r, f = _split(m, 0.1, 0)
        _write_edges(c, pin, r, f)
        results[name]["pincap_edges"][pin] = c["pincap_edges"][pin]
        edges = list(c["pincap_edges"][pin])
        edges[order] = off(edges[order], SIDE[side] * DIGIT_STEP[where])
        c["pincap_edges"][pin] = tuple(edges)
        return
    c["pincap"][pin] = off(m, SIDE[side] * DIGIT_STEP[where])     # mean_digits: the one capacitance moved


@pytest.mark.parametrize("kind, side, where", ids(
    {"cap_agree": ["low", "high"], "edge_digits": ["low", "high"], "mean_digits": ["low", "high"]}, over=True))
def test_pin_edges_at_their_limits(kind, side, where):
    """pin_edges() on copies of the committed tt file against fresh results. cap_agree: a pin
    written with one capacitance whose fresh edges differ by CAP_AGREE x 1.001 of their mean
    fails, x 0.999 passes (high); a pin written with both edges whose fresh edges differ by
    x 0.999 fails, x 1.001 passes (low); each with the larger on the rise and on the fall.
    edge_digits / mean_digits: a written edge / the one capacitance off the fresh value by 0.51
    of its 4th digit fails, by 0.49 passes, above and below. one_bad: four cells' pins as
    fresh, one pin damaged: only it is named."""
    assert rules.CAP_AGREE is liberty.CAP_AGREE and liberty.CAP_AGREE == 0.02
    assert rules.DIGITS == liberty.SIG == 4
    base = lib(TT, *EDGE_CELLS)
    assert not rules.pin_edges(base, _fresh(base))
    for name, pin in EDGE_PINS:
        for order in (0, 1):
            cells = lib(TT, *EDGE_CELLS) if where == "one_bad" else lib(TT, name)
            results = _fresh(cells)
            _place_edges(cells, results, name, pin, kind, side, "inside" if where == "inside" else "past", order)
            got = rules.pin_edges(cells, results)
            if where == "inside":
                assert not got, (name, pin, order, got)
            else:
                assert len(got) == 1 and got[0].startswith(f"{name} {pin}: "), (name, pin, order, got)


# ---- the non-unate default: every entry the slowest state's, at 4 digits ----
NONUNATE_CELLS = ("drvhv_fa_1", "drvhv_ha_1", "drvhv_mux2_1", "drvhv_xnor2_1", "drvhv_xor2_1")


def _first_nonunate(name):
    (o, pin), states = next(iter(rules.states_of(registry.load(name).CELL).items()))
    return o, pin, states


@pytest.mark.parametrize("kind, side, where", ids({"slowest_digits": ["low", "high"]}, over=True))
def test_nonunate_default_at_its_limit(kind, side, where):
    """nonunate() on copies of the committed tt file: a default group's cell_rise entry 0.51 of
    its 4th digit above / below the slowest state's fails, 0.49 passes (with the states' groups
    the first and the last state's tables as written and exchanged: the slowest is found in
    either order). one_bad: five non-unate
    cells as committed, one entry of one arc moved: that arc's entry alone is named."""
    assert not rules.nonunate(lib(TT, *NONUNATE_CELLS))
    for name in NONUNATE_CELLS:
        for reverse in (False, True):
            cells = lib(TT, *NONUNATE_CELLS) if where == "one_bad" else lib(TT, name)
            c = cells[name]
            o, pin, states = _first_nonunate(name)
            groups = [c["when"][(o, pin, rules._when(st))] for st, _ in states]
            if reverse:     # the first and the last state's cell_rise exchanged: the slowest moves
                groups[0]["cell_rise"], groups[-1]["cell_rise"] = groups[-1]["cell_rise"], groups[0]["cell_rise"]
            slowest = max(g["cell_rise"][3][3] for g in groups)
            c["pins"][o][pin]["cell_rise"][3][3] = off(slowest, SIDE[side] * DIGIT_STEP[
                "inside" if where == "inside" else "past"])
            got = rules.nonunate(cells)
            if where == "inside":
                assert not got, got
            else:
                assert len(got) == 1 and got[0].startswith(f"{name} {pin}->{o}: default cell_rise[3][3] "), got


# ---- every constraint entry the worst of its data patterns, at 4 digits ----
SEQ_CELLS = ("drvhv_dfrbp_1", "drvhv_dfrtp_1", "drvhv_dlxtn_1", "drvhv_sdfrtp_1")


def _pattern_results(cells, worst_first):
    """Fresh results whose worst pattern of every entry is the Liberty's value; the others
    smaller. The worst comes first or last among the patterns (the max found in either order)."""
    out = {}
    for name, c in cells.items():
        meta = registry.load(name).CELL
        found = {}
        keys = sequential.liberty_keys(meta)
        for base, variants in sequential.check_patterns(meta).items():
            pin, rel, ttype, table = keys[base]
            rows = c["constraints"][(pin, rel, ttype)][table]
            order = [v for v, _ in variants]
            worst = order[0] if worst_first else order[-1]
            for v in order:
                found[v] = copy.deepcopy(rows) if v == worst else [[x - abs(x) * 0.1 - 0.01 for x in r] for r in rows]
        out[name] = {"sequential": meta["sequential"]["kind"], "meta": meta, "checks": {"constraints": found}}
    return out


@pytest.mark.parametrize("kind, side, where", ids({"worst_digits": ["low", "high"]}, over=True))
def test_constraint_patterns_at_their_limit(kind, side, where):
    """constraint_patterns() on copies of the committed tt file against fresh results whose
    worst data pattern is the written value (first or last of several patterns: sdfrtp_1 has
    2-4): a written entry 0.51 of its 4th digit above / below the worst fails, 0.49 passes.
    one_bad: four sequential cells, one entry of one table moved: only it is named."""
    for worst_first in (True, False):
        assert not rules.constraint_patterns(lib(TT, *SEQ_CELLS), _pattern_results(lib(TT, *SEQ_CELLS), worst_first))
    for name, key, table in (("drvhv_dfrtp_1", ("D", "CLK", "setup_rising"), "rise_constraint"),
                             ("drvhv_sdfrtp_1", ("SCE", "CLK", "hold_rising"), "fall_constraint"),
                             ("drvhv_sdfrtp_1", ("RESET_B", "CLK", "removal_rising"), "rise_constraint"),
                             ("drvhv_dlxtn_1", ("D", "GATE_N", "setup_rising"), "fall_constraint")):
        for worst_first in (True, False):
            cells = lib(TT, *SEQ_CELLS) if where == "one_bad" else lib(TT, name)
            results = _pattern_results(cells, worst_first)
            rows = cells[name]["constraints"][key][table]
            i, j = next((i, j) for i in (1, 0, 2) for j in (1, 0, 2) if rows[i][j] and
                        abs(rows[i][j]) / ulp(rows[i][j]) != 1000)
            rows[i][j] = off(rows[i][j], SIDE[side] * DIGIT_STEP["inside" if where == "inside" else "past"])
            got = rules.constraint_patterns(cells, results)
            if where == "inside":
                assert not got, got
            else:
                assert len(got) == 1 and got[0].startswith(f"{name} {key[0]} {key[2]} {table}[{i}][{j}] = "), got


@pytest.mark.parametrize("a, b", [(float("nan"), float("nan")), (1.0, float("inf")), (None, 1.0)])
def test_equality_at_four_digits_refuses_what_it_cannot_judge(a, b):
    """NaN against NaN ('nan' == 'nan' as text), infinity or None: an error, not an equality."""
    with pytest.raises(DriverowsError):
        rules._same(a, b)


# ======================================================================================
# 4. the gates of the characterisation
# ======================================================================================
@pytest.mark.parametrize("kind, side, where", ids({"tail_fraction": ["high"], "tail_floor": ["high"]}))
def test_window_settled_at_its_limit(kind, side, where):
    """An energy window's last TAIL_NS charge just over / under TAIL_FRACTION of the window's
    charge plus TAIL_FLOOR_C (x1.001 / x0.999): not settled / settled. tail_fraction: a 1 pC
    window, where the fraction is 96 % of the allowance; tail_floor: an empty window, the floor
    alone. Both signs of the window and of its tail."""
    assert combinational.TAIL_FRACTION == 0.005 and combinational.TAIL_FLOOR_C == 2e-16
    assert combinational.TAIL_NS == 1.0
    q = 1e-12 if kind == "tail_fraction" else 0.0
    limit = combinational.TAIL_FRACTION * q + combinational.TAIL_FLOOR_C
    if kind == "tail_fraction":
        assert combinational.TAIL_FRACTION * q > 20 * combinational.TAIL_FLOOR_C
    for sq in (1, -1):
        for st in (1, -1):
            tail = st * limit * (1.001 if where == "past" else 0.999)
            assert combinational.window_settled(sq * q, tail) == (where == "inside"), (sq * q, tail)


def _ends():
    """The ends of an arc's energy windows (ns), as run_arc sets them."""
    t_fall = combinational.T_RISE_NS + combinational.HOLD_NS
    return t_fall - 0.1, combinational.T_RISE_NS + 2 * combinational.HOLD_NS


@pytest.mark.parametrize("kind, side, where", ids({"rise_window": ["high"], "fall_window": ["high"]}, over=True))
def test_energy_window_end_at_its_limit(kind, side, where):
    """An output settling (e_in_rise / e_in_fall) 0.1 ps after its energy window's end is late,
    0.1 ps before it is not. one_bad: a 7 x 7 table settled in time everywhere, one point late:
    that point alone is listed."""
    assert combinational.T_RISE_NS == 1.0 and combinational.HOLD_NS == 20.0
    ends = _ends()
    k = 0 if kind == "rise_window" else 1
    key = ("e_in_rise", "e_in_fall")[k]
    good = lambda: {"e_in_rise": (ends[0] - NS) * 1e-9, "e_in_fall": (ends[1] - NS) * 1e-9}  # noqa: E731
    if where == "one_bad":
        vals = {(i, j): good() for i in range(7) for j in range(7)}
        vals[(5, 2)][key] = (ends[k] + NS) * 1e-9
        late = combinational.late_windows(vals, ends)
        assert [p[0] for p in late] == [(5, 2)], late
        return
    v = good()
    v[key] = (ends[k] + (NS if where == "past" else -NS)) * 1e-9
    assert bool(combinational.late_windows({(0, 0): v}, ends)) == (where == "past")


def test_energy_window_end_refuses_a_missing_settling_time():
    """A settling time ngspice did not find (absent) or NaN: the point is late."""
    ends = _ends()
    assert combinational.late_windows({(0, 0): {"e_in_fall": 1e-9}}, ends)
    assert combinational.late_windows({(0, 0): {"e_in_rise": float("nan"), "e_in_fall": 1e-9}}, ends)


@pytest.mark.parametrize("kind, side, where", ids({"state0": ["low", "high"], "state1": ["low", "high"]}))
def test_leakage_state_written_at_its_limit(kind, side, where):
    """A sequential cell's Q when its leakage state is judged: 1 mV outside STATE_MARGIN x VPWR
    of the rail the stimulus wrote (0 or VPWR), on either side of it, is not written; 1 mV
    inside is."""
    assert combinational.STATE_MARGIN == 0.1
    vdd = runner.corner(TT)["vdd"]
    q = 0 if kind == "state0" else 1
    v = q * vdd + SIDE[side] * (combinational.STATE_MARGIN * vdd + (MV if where == "past" else -MV))
    assert combinational.state_written(v, vdd, q) == (where == "inside")
    assert not combinational.state_written(float("nan"), vdd, q)


@pytest.mark.parametrize("kind, side, where", ids({"lower_run": ["high"], "upper_run": ["low"]}))
def test_tie_crossing_at_its_limit(kind, side, where):
    """A tie's transitions over its four loads must bracket max_transition: the lower run at or
    below it, the next above. lower_run: the first run at the limit gives its own load, 0.1 ps
    over it leaves no bracket (an error); upper_run: the last run 0.1 ps over the limit brackets
    it, at the limit it does not (an error)."""
    limit = runner.axes(1)[0][-1]
    assert limit == 3.2 and combinational.TIE_LOAD_STEPS == (0.25, 0.5, 0.75, 1.0)
    loads = [0.01 * k for k in combinational.TIE_LOAD_STEPS]
    if kind == "lower_run":
        tr = [limit + (NS if where == "past" else 0.0), limit + 0.5, limit + 1.0, limit + 1.5]
    else:
        tr = [limit - 1.5, limit - 1.0, limit - 0.5, limit + (0.0 if where == "past" else NS)]
    if where == "past":
        with pytest.raises(DriverowsError, match="does not cross"):
            combinational.tie_crossing(loads, tr, limit)
        return
    cap = combinational.tie_crossing(loads, tr, limit)
    assert cap == (combinational.round_down(loads[0]) if kind == "lower_run" else
                   combinational.round_down(loads[2] + (limit - tr[2]) * (loads[3] - loads[2]) / (tr[3] - tr[2])))


@pytest.mark.parametrize("kind, side, where", ids({"transition": ["high"], "first_load": ["high"]}))
def test_table_limit_at_its_limit(kind, side, where):
    """table_limit() over two 7 x 7 transition tables under max_transition: one entry 0.1 ps
    over it cuts max_capacitance below that entry's load, one at it leaves the largest load
    (transition); a row over it at the smallest load is an error, at it is not (first_load)."""
    limit = runner.axes(1)[0][-1]
    assert limit == 3.2
    slews, loads = runner.axes(1)
    tabs = [[[0.1 + 0.5 * s + 5 * c for c in loads] for s in slews] for _ in range(2)]
    assert max(x for t in tabs for row in t for x in row) < limit
    j = 0 if kind == "first_load" else 4
    tabs[1][6][j:] = [limit + NS if where == "past" else limit] * (len(loads) - j)
    if kind == "first_load" and where == "past":
        with pytest.raises(DriverowsError, match="smallest load"):
            liberty.table_limit(loads, tabs, limit, "t")
        return
    cap = liberty.table_limit(loads, tabs, limit, "t")
    if where == "inside":
        assert cap == loads[-1]
    else:
        assert loads[j - 1] <= cap < loads[j]


def test_table_limit_refuses_a_row_that_is_not_a_number():
    """A NaN in a transition row is never "over the limit": an error, not a silent pass."""
    with pytest.raises(DriverowsError, match="not a number"):
        liberty.table_limit([1.0, 2.0], [[[1.0, float("nan")]]], 3.2, "t")


def _cap_lib(tmp_path, lines):
    """A one-cell Liberty around an input pin's capacitance lines, read back by parse()."""
    text = ("library (x) {\n  cell (drvhv_inv_1) {\n    area : 1;\n    pin (A) {\n      direction : input;\n"
            + "\n".join(lines) + "\n    }\n  }\n}\n")
    (tmp_path / "cap.lib").write_text(text)
    return parse(tmp_path / "cap.lib")


@pytest.mark.parametrize("kind, side, where", ids({"cap_agree": ["high"]}))
def test_cap_lines_at_their_limit(kind, side, where, tmp_path):
    """An input's rise and fall capacitance CAP_AGREE x 1.001 of their mean apart get both
    edges written, x 0.999 apart one capacitance (the mean); the larger on either edge. What is
    written, read back, passes pin_edges() against the same edges (the writer and the check
    draw the line at the same place)."""
    assert liberty.CAP_AGREE == 0.02 and rules.CAP_AGREE is liberty.CAP_AGREE
    m = 0.004659
    for order in (0, 1):
        r, f = _split(m, liberty.CAP_AGREE * (1.001 if where == "past" else 0.999), order)
        lines = liberty.cap_lines(r, f)
        assert len(lines) == (3 if where == "past" else 1), lines
        cells = _cap_lib(tmp_path, lines)
        assert not rules.pin_edges(cells, {"drvhv_inv_1": {"pincap_edges": {"A": (r, f)}}})


def test_cap_lines_refuse_a_capacitance_that_is_not_a_number():
    """A NaN edge capacitance: an error, not three lines with 'nan' written."""
    with pytest.raises(DriverowsError, match="not a number"):
        liberty.cap_lines(float("nan"), 0.004)


def _spec_copy(tmp_path, key, **row):
    data = yaml.safe_load((DESIGN_DIR / "drvhv_inv_1.yaml").read_text())
    if key:
        data["spec"][key] = row
    out = tmp_path / "drvhv_inv_1.yaml"
    out.write_text(yaml.safe_dump(data))
    return out


def _spec_row(kind, side, where, row):
    """A spec row with typ (or min, for a row without typ) moved one 4th digit past its bound."""
    lo, hi = row["min"], row["max"]
    if kind == "typ_min":
        return dict(row, typ=off(lo, -1) if where == "past" else lo)
    if kind == "typ_max":
        return dict(row, typ=off(hi, 1) if where == "past" else hi)
    return {"min": off(hi, 1) if where == "past" else hi, "max": hi}


SPEC_ROWS = {"typ_min": ("vm_v", "tphl_ns", "tplh_ns"), "typ_max": ("vm_v", "tphl_ns", "tplh_ns"),
             "min_max": ("mc_vth_3v3", "mc_delay_3v3_ns", "mc_delay_5v0_ns")}


@pytest.mark.parametrize("kind, side, where", ids({"typ_min": ["low"], "typ_max": ["high"], "min_max": ["high"]},
                                                  over=True))
def test_spec_order_at_its_limit(kind, side, where, tmp_path):
    """A copy of inv_1's spec YAML with one row's typ one 4th digit below its min / above its
    max (or, in a row without typ, min one digit above max) is an error; at the bound it is
    read. one_bad: every other row as committed, the damaged one first, middle or last: the
    error names that row."""
    spec = spec_rows("drvhv_inv_1")
    runner.spec("drvhv_inv_1", _spec_copy(tmp_path, None))
    for key in SPEC_ROWS[kind] if where == "one_bad" else SPEC_ROWS[kind][1:2]:
        path = _spec_copy(tmp_path, key, **_spec_row(kind, side, "inside" if where == "inside" else "past", spec[key]))
        if where == "inside":
            assert runner.spec("drvhv_inv_1", path)["spec"][key]
            continue
        with pytest.raises(DriverowsError, match="out of order") as exc:
            runner.spec("drvhv_inv_1", path)
        assert re.findall(r"spec '(\w+)'", str(exc.value)) == [key], str(exc.value)


# ---- the committed file against a fresh run: equal at 3 significant digits ----
@pytest.mark.parametrize("kind, side, where", ids({"digits": ["low", "high"], "words": ["exact"]}))
def test_same_at_its_limit(kind, side, where):
    """same_at() at 3 digits (what the committed files are held to): inv_1's group of the tt
    file with one number 0.51 of its 3rd digit above / below differs, 0.49 does not; with one
    word changed (cell_fall for the first cell_rise) it differs, unchanged it does not."""
    assert inspect.signature(liberty.same_at).parameters["digits"].default == 3
    text = lib_path(TT).read_text()
    a = text.index("  cell (drvhv_inv_1) {")
    group = text[a:text.index("\n  cell (", a + 1)]
    if kind == "words":
        changed = group.replace("cell_rise", "cell_fall", 1) if where == "past" else str(group)
        assert liberty.same_at(group, changed, 3) == (where == "inside")
        return
    m = list(re.finditer(r"(?<=values \( \\\n          \")([0-9.]+)", group))[0]
    v = float(f"{float(m.group(1)):.3g}")        # the number at 3 digits in both texts, then moved in one
    base = group[:m.start()] + repr(v) + group[m.end():]
    changed = group[:m.start()] + repr(off(v, SIDE[side] * DIGIT_STEP[where], 3)) + group[m.end():]
    assert changed != base
    assert liberty.same_at(base, changed, 3) == (where == "inside")


# ---- the operating conditions' process index on the corner's side of typical ----
@pytest.mark.parametrize("kind, side, where", ids({"tt": ["exact"], "ss": ["low"], "ff": ["high"]}))
def test_process_side_at_its_limit(kind, side, where):
    """policy() on the header of the committed tt file with the process index set: tt must be 1
    (1.001 fails); ss above 1 (1 fails, 1.001 passes); ff below 1 (1 fails, 0.999 passes)."""
    assert liberty.PROCESS == {"tt": 1.0, "ss": 1.5, "ff": 0.5}
    text = lib_path(TT).read_text()
    head = text[:text.index("\n  cell (")] + "\n}\n"
    p = {("tt", "inside"): 1, ("tt", "past"): 1.001, ("ss", "inside"): 1.001, ("ss", "past"): 1,
         ("ff", "inside"): 0.999, ("ff", "past"): 1}[(kind, where)]
    got = libcheck.policy(re.sub(r"process : [0-9.]+;", f"process : {p};", head), kind)
    assert bool(got) == (where == "past") and all("process" in g for g in got), got
