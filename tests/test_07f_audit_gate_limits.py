"""The independent Liberty audit's own gates (checks/libaudit), each held at its limit with
synthetic numbers and no circuit simulated: a case just past the limit (the check fails) and just inside
(it passes), on each side the limit has, and where the check ranges over several entries, states
or samples, one planted just past among others all just inside (exactly that one fails).

- judge.verdict: every tolerance of checks/libaudit/tolerances.yaml (read here and asserted equal
  to our specification's figures), both sides, the relative and the absolute term of energy and
  leakage each where it governs; one bad entry among good ones through judge.verdicts and the
  report (report.outcome, report.section); listed misses (report.outcome) against unlisted ones;
- the logic levels of a truth table (comb.level: comb.static_items, seq.func_items,
  seq.leak_items), the Z band (special._levels), an output kept at its level (seq.kept);
- the benches' validity checks: an output settled (comb.settled), a supply current died away
  (comb.quiet), a released output at its pull (special.pulled), an enabled one still
  (special.still), a tie copy moved (special.stayed, special.one_moved), an edge rail to rail
  (waves.edge), a Schmitt sweep's one crossing (special.Sweep.measure), stimulus points in order
  (seq.ordered, waves.pwl), a search's room (seq.Search), a search point's verdict (seq.search_ok
  and seq.search_all, evaluated by one ngspice process running expressions only), a search's
  result (seq.search_result), the retries of every bench and of a search's time step;
- one transient for delays and energies (comb.one_transient), max_capacitance against the
  tables' largest load (special.beside_load through special.limit_items and seq.arc_items), and
  the file header's thresholds and corner (libread.thresholds, libread.corner_of).

Every limit is read from the product (a constant of checks/libaudit, the spec YAML) and asserted
equal to the figure our specification states; the cases move the measured value, never the limit.
Synthetic Liberty headers are written under tmp_path; the committed tt file is only read."""
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
import yaml

from checks.libaudit import comb, judge, libread, report, seq, special, spice, waves
from checks.libaudit.judge import Item
from checks.libaudit.libread import Fail
from driverows import ROOT

SPEC_FILE = ROOT / "checks" / "libaudit" / "tolerances.yaml"
SPEC = judge.load_spec()
TOL = SPEC["tolerances"]
STEP = 1e-3             # just past / just inside a tolerance: 0.1 % of what it allows beyond / within it
MV = 1e-3               # V: just past / inside a level
V = 3.3                 # V: the supply of the synthetic levels
TT = ROOT / "lib" / "drvhv__tt_025C_3v30.lib"
FILE = Path("drvhv__tt_025C_3v30.lib")

# our specification's tolerances (checks/libaudit/tolerances.yaml): a changed figure fails here
OUR_TOLERANCES = {"delay": {"rel": 0.05}, "transition": {"rel": 0.10}, "energy": {"rel": 0.10, "abs": 0.001},
                  "capacitance": {"rel": 0.05}, "leakage": {"rel": 0.10, "abs": 0.001},
                  "constraint": {"abs": 0.020}, "voltage": {"abs": 0.020}, "limit": {"rel": 0.10}, "equal": {}}


def cases(kinds):
    """pytest params (kind, side, inside) with ids `kind-side-past` / `kind-side-inside`."""
    out = []
    for kind, side in kinds:
        out += [pytest.param(kind, side, False, id=f"{kind}-{side}-past"),
                pytest.param(kind, side, True, id=f"{kind}-{side}-inside")]
    return out


def bad_cases(kinds):
    """pytest params (kind, side) with ids `kind-side-one_bad`."""
    return [pytest.param(kind, side, id=f"{kind}-{side}-one_bad") for kind, side in kinds]


@pytest.fixture(scope="module")
def tt():
    """The committed tt file as the audit reads it, with a context holding its corner and thresholds."""
    lib = libread.Lib(TT)
    return SimpleNamespace(lib=lib, ctx=SimpleNamespace(lib=lib, corner=libread.corner_of(lib),
                                                        th=libread.thresholds(lib)))


# ==== 1. judge.verdict: each tolerance, both sides ====
def test_tolerances_are_our_specifications():
    """tolerances.yaml (read as text here, and as the audit loads it) states exactly our
    specification's tolerances: a changed figure, a term added or dropped, fails."""
    raw = yaml.safe_load(SPEC_FILE.read_text())["tolerances"]
    assert raw == OUR_TOLERANCES
    assert TOL == OUR_TOLERANCES
    assert set(judge.KINDS) == set(OUR_TOLERANCES)


# (case kind, the Item's kind, the audit's value, unit, the term of the allowance that governs)
TERMS = {
    "delay": ("delay", 0.250, "ns", "rel"),
    "transition": ("transition", 0.180, "ns", "rel"),
    "energy_rel": ("energy", 0.500, "pJ", "rel"),       # 10 % = 50 fJ, the 1 fJ floor a fiftieth of it
    "energy_abs": ("energy", 0.002, "pJ", "abs"),       # 10 % = 0.2 fJ: the 1 fJ floor governs
    "capacitance": ("capacitance", 0.0040, "pF", "rel"),
    "leakage_rel": ("leakage", 2.0, "nW", "rel"),
    "leakage_abs": ("leakage", 0.002, "nW", "abs"),
    "constraint": ("constraint", 0.120, "ns", "abs"),
    "voltage": ("voltage", 1.95, "V", "abs"),
    "limit": ("limit", 1.50, "ns", "rel"),
}
SIDES = [(k, s) for k in TERMS for s in ("high", "low")]


def spec_allowance(kind, sim):
    """What tolerances.yaml allows (read from the file): rel x |sim| + abs; constraint and
    voltage the absolute term alone."""
    t = yaml.safe_load(SPEC_FILE.read_text())["tolerances"][kind]
    if kind in ("constraint", "voltage"):
        return t["abs"]
    return t.get("rel", 0) * abs(sim) + t.get("abs", 0)


def placed(case, side, inside, n=0):
    """An Item of `case` whose file value lies just inside (or just past) its tolerance above
    (high) or below (low) the audit's value."""
    kind, sim, unit, _ = TERMS[case]
    a = spec_allowance(kind, sim)
    lib = sim + (1 if side == "high" else -1) * a * (1 - STEP if inside else 1 + STEP)
    return Item("drvhv_inv_1", f"{case}_entry", f"A->Y [{n}][{n}] {side}", lib, sim, kind, unit)


@pytest.mark.parametrize("case", TERMS)
def test_the_term_that_governs(case):
    """energy and leakage: the relative term governs the large values, the 1 fJ / 0.001 nW floor
    the small ones (so each term is held at its limit by its own case); judge.allowed is the
    specification's allowance."""
    kind, sim, _, term = TERMS[case]
    t = TOL[kind]
    rel, floor = t.get("rel", 0) * abs(sim), t.get("abs", 0)
    if term == "rel":
        assert rel > 0 and rel >= 10 * floor, (rel, floor)
    else:
        assert floor > 0 and floor >= 2 * rel, (rel, floor)
    assert judge.allowed(placed(case, "high", True), TOL) == pytest.approx(spec_allowance(kind, sim), rel=1e-12)


@pytest.mark.parametrize("case,side,inside", cases(SIDES))
def test_tolerance_at_its_limit(case, side, inside):
    """The file's value moved to the audit's value +- the allowance x (1 + 0.1 %) must fail,
    x (1 - 0.1 %) must pass."""
    it = placed(case, side, inside)
    assert judge.verdict(it, TOL) is inside, (it.lib, it.sim, judge.allowed(it, TOL))
    assert (judge.share(it, TOL) <= 1) is inside


@pytest.mark.parametrize("inside", [pytest.param(False, id="equal-exact-past"),
                                    pytest.param(True, id="equal-exact-inside")])
def test_equal_entry_at_its_limit(inside):
    """A string entry (a timing_sense, a truth table) passes only equal: one character differs, it fails."""
    sim = '"!(A&B)": 1110'
    lib = sim if inside else '"!(A&B)": 1111'
    assert judge.verdict(Item("drvhv_nand2_1", "function", "Y", lib, sim, "equal"), TOL) is inside


def test_verdict_that_cannot_be_taken_fails():
    """A value that is not a number fails its verdict (on either side); a missing value or a kind
    without a tolerance raises."""
    for lib, sim in ((math.nan, 0.25), (0.25, math.nan)):
        assert judge.verdict(Item("c", "cell_rise", "w", lib, sim, "delay"), TOL) is False
    with pytest.raises((TypeError, ValueError)):
        judge.verdict(Item("c", "cell_rise", "w", None, 0.25, "delay"), TOL)
    with pytest.raises(KeyError):
        judge.verdict(Item("c", "cell_rise", "w", 0.25, 0.25, "slew"), TOL)


# ==== 3. one bad entry among good ones, through judge.verdicts and the report ====
def audited(items, cells=("drvhv_inv_1", "drvhv_nand2_1")):
    """An audit's result for `items` (audit.audit's form, without its simulation)."""
    return {"file": FILE, "corner": {"models": "tt", "temp": 25.0, "supplies": {"VPWR": 3.3}},
            "cells": list(cells), "absent": [], "items": items, "pass": judge.verdicts(items, TOL),
            "decks": 0, "seconds": 0.0}


def good_entries():
    """Every kind and side just inside its tolerance, and an equal string entry."""
    items = [placed(case, side, True, n) for n, (case, side) in enumerate(SIDES)]
    items.append(Item("drvhv_nand2_1", "timing_sense", "A->Y", "negative_unate", "negative_unate", "equal"))
    return items


def assert_only(items, bad):
    r = audited(items)
    failing = [i.key for i, ok in zip(r["items"], r["pass"]) if not ok]
    assert failing == [bad.key], failing
    new, stale, held = report.outcome(r, set())
    assert len(new) == 1 and new[0].startswith(f"{FILE.name} {bad.key}:") and not stale and not held, new
    text = report.section(r, SPEC, "python -m checks.libaudit")
    past = text.split("Past tolerance: ", 1)[1]
    assert past.startswith("1 ") and past.count("\n- ") == 1 and bad.key in past, past


@pytest.mark.parametrize("case,side", bad_cases(SIDES))
def test_one_entry_past_among_good(case, side):
    """One entry of each kind and side just past its tolerance, in the middle of entries of every
    kind all just inside theirs: it alone fails, it alone is a new miss, the report lists it alone."""
    items = good_entries()
    bad = placed(case, side, False, 99)
    items.insert(len(items) // 2, bad)
    assert_only(items, bad)


@pytest.mark.parametrize("kind", [pytest.param("equal", id="equal-exact-one_bad")])
def test_one_equal_entry_differing_among_good(kind):
    """A truth table differing in one state among entries all inside their tolerances: it alone fails."""
    items = good_entries()
    bad = Item("drvhv_nand2_1", "function", "Y over A/B", '"!(A&B)": 1110', '"!(A&B)": 1100', "equal")
    items.insert(3, bad)
    assert_only(items, bad)


# ==== 4. listed misses: report.outcome ====
def unmet_yaml(tmp_path, keys):
    """A copy of the unmet list holding one audit row naming `keys` (one file, one cause)."""
    row = {"figure": f"liberty audit: {FILE.name} " + "; ".join(keys), "target": "within tolerance",
           "measured": "synthetic", "where": "tests", "issue": 1}
    p = tmp_path / "unmet.yaml"
    p.write_text(yaml.safe_dump({"rows": [row]}))
    return report.listed_misses(p)


LISTED = [("unlisted", "exact"), ("stale", "exact")]


@pytest.mark.parametrize("kind,side,inside", cases(LISTED))
def test_listed_misses_at_their_limit(kind, side, inside, tmp_path):
    """unlisted: a file whose only failing entries are listed passes (none new); one failing entry
    more, not listed, is new. stale: a listed entry still failing is held; listed and within its
    tolerance again, it is stale (its row is out of date)."""
    items = good_entries()
    a = placed("delay", "high", False, 50)
    b = placed("energy_abs", "low", False, 51)
    items += [a, b]
    if kind == "unlisted":
        listed = unmet_yaml(tmp_path, [a.key, b.key] if inside else [a.key])
        new, stale, held = report.outcome(audited(items), listed)
        assert not stale and len(held) == (2 if inside else 1)
        assert new == ([] if inside else [f"{FILE.name} {b.key}: file {b.lib:.5g} pJ, simulated {b.sim:.5g} pJ"])
        new, _, held = report.outcome(audited(items), set())     # nothing listed: both are new
        assert [n.split(":")[0] for n in new] == [f"{FILE.name} {a.key}", f"{FILE.name} {b.key}"] and not held
    else:
        c = placed("delay", "high", True, 52)       # within tolerance
        items.append(c)
        listed = unmet_yaml(tmp_path, [a.key, b.key] if inside else [a.key, b.key, c.key])
        new, stale, held = report.outcome(audited(items), listed)
        assert not new and len(held) == 2
        assert stale == ([] if inside else [f"{FILE.name} {c.key}"])


@pytest.mark.parametrize("kind,side", bad_cases(LISTED))
def test_listed_misses_one_bad(kind, side, tmp_path):
    """Among several listed misses, one failing entry not listed (or one listed entry within its
    tolerance again) is named alone."""
    items = good_entries()
    misses = [placed(c, s, False, 60 + n) for n, (c, s) in enumerate(SIDES[:6])]
    items += misses
    if kind == "unlisted":
        odd = misses[3]
        listed = unmet_yaml(tmp_path, [m.key for m in misses if m is not odd])
        new, stale, held = report.outcome(audited(items), listed)
        assert [n.split(":")[0] for n in new] == [f"{FILE.name} {odd.key}"] and not stale and len(held) == 5
    else:
        odd = items[4]          # an entry within its tolerance, listed
        listed = unmet_yaml(tmp_path, [m.key for m in misses] + [odd.key])
        new, stale, held = report.outcome(audited(items), listed)
        assert stale == [f"{FILE.name} {odd.key}"] and not new and len(held) == 6


# ==== 2. the audit's level gates ====
def test_level_limits_are_our_specifications():
    """The logic levels, the Z band, an output kept at its level, settling, tail currents, a
    tie's move, an edge's swing, a search's resolution and room, the energy step and the retries
    are the figures the audit's documentation states."""
    assert (comb.FUNC_LO, comb.FUNC_HI) == (0.1, 0.9)
    assert special.Z_BAND == 0.1 and special.SETTLE_SLOPE == 0.0025 and special.MOVED == 0.5
    assert seq.KEEP == 0.1 and seq.PUSH_OUT == 1.10 and seq.SEARCH_TMAX == 20e-12
    assert comb.SETTLED == 0.01 and comb.TAIL_SHARE == 0.005 and comb.TAIL_FLOOR == 2e-16
    assert waves.SWING == 0.8
    assert seq.RES == 5e-12 and seq.SEARCH_LAST == 20e-9 and seq.SEARCH_DT == 0.25e-9
    assert comb.ENERGY_STEP == 20e-12 and comb.RETRIES == 3


LEVELS = [("one", "low"), ("zero", "high")]


def level_volts(kind, inside):
    """A static output (V) just inside / past FUNC_HI (kind one) or FUNC_LO (zero), by 1 mV."""
    if kind == "one":
        return comb.FUNC_HI * V + (MV if inside else -MV)
    return comb.FUNC_LO * V + (-MV if inside else MV)


@pytest.mark.parametrize("kind,side,inside", cases(LEVELS))
def test_logic_level_at_its_limit(kind, side, inside):
    """comb.level (and special._levels, which reads a Z state's levels through it): a level 1 mV
    below FUNC_HI is no "1", 1 mV above FUNC_LO no "0"."""
    want = "1" if kind == "one" else "0"
    v = level_volts(kind, inside)
    assert (comb.level(v / V) == want) is inside
    assert (special._levels(v, V) == want) is inside
    assert comb.level(math.nan) == "X" and special._levels(math.nan, V) == "X"


def static_waves(cg, levels):
    """comb.static_items' operating-point vectors: output Y at `levels` (V) per input state, no
    supply current."""
    w = waves.Waves()        # ngspice's vectors, by name in any case
    for k, v in enumerate(levels):
        w[f"v(y_l{k}_y)"] = np.array([v])
        for s in comb.power_pins(cg):
            w[f"i(v{s.lower()}_l{k})"] = np.array([0.0])
    return w


@pytest.mark.parametrize("kind,side,inside", cases(LEVELS) + [
    pytest.param(k, s, None, id=f"{k}-{s}-one_bad") for k, s in LEVELS])
def test_truth_table_levels(kind, side, inside, tt):
    """comb.static_items on nand2_1's four input states: every output level just inside its
    logic level passes the function entry; the states of one level just past (or one state alone,
    among the others just inside) fail it, an X exactly at those states."""
    cell = "drvhv_nand2_1"
    cg = tt.lib.cell(cell)
    combos = comb.states_of(["A", "B"])
    want = [comb.logic("!(A&B)", st) for st in combos]
    mine = 1 if kind == "one" else 0
    planted = [k for k, w in enumerate(want) if w == mine]
    bad = planted[:1] if inside is None else ([] if inside else planted)
    levels = [level_volts("one" if w else "zero", k not in bad) for k, w in enumerate(want)]
    srcs = [[f"v{s.lower()}_l{k}" for s in comb.power_pins(cg)] for k in range(len(combos))]
    items = comb.static_items(cell, cg, static_waves(cg, levels), combos, srcs, tt.ctx.corner["supplies"])
    fn = [i for i in items if i.entry == "function"]
    assert len(fn) == 1
    got = fn[0].sim.split(": ")[1]
    assert [k for k, ch in enumerate(got) if ch == "X"] == bad, got
    assert judge.verdict(fn[0], TOL) is (not bad)


def flop(tt):
    return seq.Cell(tt.ctx, "drvhv_dfrtp_1", tt.lib.cell("drvhv_dfrtp_1"))


@pytest.mark.parametrize("kind,side,inside", cases(LEVELS) + [
    pytest.param(k, s, None, id=f"{k}-{s}-one_bad") for k, s in LEVELS])
def test_flop_truth_table_levels(kind, side, inside, tt):
    """seq.func_items on dfrtp_1's rows (next_state, clear): Q read just inside its level in every
    row passes; the rows whose Q is at that level just past (or one such row among the others)
    fail exactly their entry, with an X at that row."""
    c = flop(tt)
    rows = seq.func_copies(c)
    mine = 1 if kind == "one" else 0
    o = c.main
    planted = [k for k, r in enumerate(rows) if c.out_level(o, r[2]) == mine]
    bad = planted[:1] if inside is None else ([] if inside else planted)
    waves_ = {}
    for k, r in enumerate(rows):
        v = level_volts("one" if c.out_level(o, r[2]) else "zero", k not in bad)
        waves_[("f", k)] = {"time": np.array([0.0, 2 * seq.FUNC_READ]), f"v({o.lower()}_f{k})": np.array([v, v])}
    items = seq.func_items(c, waves_, rows)
    failing = [i.entry for i in items if not judge.verdict(i, TOL)]
    assert failing == sorted({rows[k][0] for k in bad}), [(i.entry, i.sim) for i in items]
    for i in items:
        mine_rows = [k for k, r in enumerate(rows) if r[0] == i.entry]
        got = i.sim.split(": ")[1]
        assert [k for k, ch in zip(mine_rows, got) if ch == "X"] == [k for k in mine_rows if k in bad], got


@pytest.mark.parametrize("kind,side,inside", cases(LEVELS) + [
    pytest.param(k, s, None, id=f"{k}-{s}-one_bad") for k, s in LEVELS])
def test_leakage_state_written(kind, side, inside, tt):
    """seq.leak_items: Q at the level each state wrote, just inside, measures every state; one
    state's Q just past its level (among the others just inside) is a Fail naming that state."""
    c = flop(tt)
    states = seq.leak_states(c)
    o = c.main
    mine = 1 if kind == "one" else 0
    planted = [k for k, (_, _, q) in enumerate(states) if c.out_level(o, q) == mine]
    bad = [] if inside else planted[:1] if inside is None else planted
    waves_, srcs = {}, {}
    for k, (st, _, q) in enumerate(states):
        v = level_volts("one" if c.out_level(o, q) else "zero", k not in bad)
        srcs[("l", k)] = [f"vvpwr_l{k}"]
        waves_[("l", k)] = {"time": np.array([0.0, seq.LEAK_T]), f"v({o.lower()}_l{k})": np.array([v, v]),
                            f"i(vvpwr_l{k})": np.array([-1e-12, -1e-12])}
    if not bad:
        items = seq.leak_items(c, waves_, states, srcs)
        assert items and all(i.kind == "leakage" for i in items)
        return
    with pytest.raises(Fail) as e:
        seq.leak_items(c, waves_, states, srcs)
    k = bad[0]
    assert f"leakage {comb.state_text(states[k][0])}:" in str(e.value), str(e.value)


KEPT = [("high_level", "low"), ("low_level", "high")]


def kept_wave(kind, inside, bad_at=None, n=41):
    """Q over a window, every sample KEEP of its supply from its rail -+ 1 mV: all just inside
    (or all just past), or all just inside but the sample `bad_at` just past."""
    lvl = kind == "high_level"
    edge = (1 - seq.KEEP) * V if lvl else seq.KEEP * V
    near = edge + (MV if lvl else -MV)
    far = edge - (MV if lvl else -MV)
    y = np.full(n, near if inside else far)
    if bad_at is not None:
        y[bad_at] = far
    return y, int(lvl)


@pytest.mark.parametrize("kind,side,inside", cases(KEPT))
def test_output_kept_at_its_limit(kind, side, inside):
    """seq.kept (the clock's own energy: Q must not move): Q 1 mV inside KEEP of its rail is kept,
    1 mV past is not; a sample that is not a number is not kept."""
    y, lvl = kept_wave(kind, inside)
    assert seq.kept(y, V, lvl) is inside
    y[3] = math.nan
    assert seq.kept(y, V, lvl) is False


@pytest.mark.parametrize("kind,side", bad_cases(KEPT))
def test_output_kept_one_sample_past(kind, side):
    """One sample of the window just past KEEP among samples all just inside: not kept."""
    y, lvl = kept_wave(kind, True, bad_at=17)
    assert seq.kept(y, V, lvl) is False
    assert seq.kept(np.delete(y, 17), V, lvl) is True


Z = [("z", "low"), ("z", "high")]


@pytest.mark.parametrize("kind,side,inside", cases(Z))
def test_z_band_at_its_limit(kind, side, inside):
    """special._levels: an output through R_MID within Z_BAND of half its supply (1 mV inside)
    reads Z; 1 mV past, X."""
    sign = 1 if side == "high" else -1
    v = (0.5 + sign * special.Z_BAND) * V + sign * (-MV if inside else MV)
    assert (special._levels(v, V) == "Z") is inside


# ---- the benches' validity checks ----
SETTLE = [("rise", "low"), ("rise", "high"), ("fall", "low"), ("fall", "high")]


@pytest.mark.parametrize("kind,side,inside", cases(SETTLE))
def test_settled_at_its_limit(kind, side, inside):
    """comb.settled (every edge window of comb, seq, special and a tie): an output ending SETTLED
    of its supply x (1 - 0.1 %) from its rail has settled, x (1 + 0.1 %) has not."""
    rail = V if kind == "rise" else 0.0
    sign = 1 if side == "high" else -1
    v = rail + sign * comb.SETTLED * V * (1 - STEP if inside else 1 + STEP)
    assert comb.settled(v, rail, V) is inside
    assert comb.settled(math.nan, rail, V) is False


QUIET = [("share", "low"), ("share", "high"), ("floor", "low"), ("floor", "high")]


@pytest.mark.parametrize("kind,side,inside", cases(QUIET))
def test_tail_current_at_its_limit(kind, side, inside):
    """comb.quiet (comb's and seq's energy windows, their last and first ns): the charge there
    within TAIL_SHARE of the window's plus TAIL_FLOOR passes, 0.1 % past fails, whichever term
    governs (a window of 1 pC: the share; a window of no charge: the floor)."""
    q = 1e-12 if kind == "share" else 0.0
    limit = comb.TAIL_SHARE * abs(q) + comb.TAIL_FLOOR
    assert (limit > 10 * comb.TAIL_FLOOR) is (kind == "share")
    sign = 1 if side == "high" else -1
    assert comb.quiet(q, sign * limit * (1 - STEP if inside else 1 + STEP)) is inside
    assert comb.quiet(math.nan, 0.0) is False and comb.quiet(q, math.nan) is False


PULLED = [("pulled", "low"), ("pulled", "high"), ("slope", "low"), ("slope", "high")]


@pytest.mark.parametrize("kind,side,inside", cases(PULLED))
def test_tristate_bench_at_its_limits(kind, side, inside):
    """special.pulled: a released output Z_BAND of its supply x (1 - 0.1 %) from its pull's rail
    is released, x (1 + 0.1 %) is not; special.still: an enabled output that moved SETTLE_SLOPE
    of its supply x (1 - 0.1 %) over its window's last ns is still, x (1 + 0.1 %) is not."""
    sign = 1 if side == "high" else -1
    f = 1 - STEP if inside else 1 + STEP
    if kind == "pulled":        # the pull to 0 (the output above it) or to the supply (below it)
        rail = 0.0 if side == "high" else V
        assert special.pulled(rail + sign * special.Z_BAND * V * f, rail, V) is inside
    else:
        v_before = V / 2
        assert special.still(v_before + sign * special.SETTLE_SLOPE * V * f, v_before, V) is inside
    assert special.pulled(math.nan, 0.0, V) is False and special.still(math.nan, 0.0, V) is False


MOVED = [("moved", "low"), ("moved", "high")]


@pytest.mark.parametrize("kind,side,inside", cases(MOVED))
def test_tie_copy_moved_at_its_limit(kind, side, inside):
    """special.stayed: a tie copy whose output ended 1 mV less than MOVED of its supply from where
    it started stayed (it was not let go from the opposite rail); 1 mV more, it moved (and is
    measured). `inside` = stayed."""
    v0 = 0.0 if side == "high" else V
    sign = 1 if side == "high" else -1
    v_end = v0 + sign * (special.MOVED * V + (-MV if inside else MV))
    assert special.stayed(v_end, v0, V) is inside
    assert special.stayed(math.nan, v0, V) is False


COUNT = [("moved_copies", "low"), ("moved_copies", "high")]


@pytest.mark.parametrize("kind,side,inside", cases(COUNT))
def test_tie_one_copy_moved(kind, side, inside):
    """special.one_moved: of a tie output's two copies exactly one leaves its rail; none (low) or
    both (high) is a Fail."""
    copies = [SimpleNamespace(key=("tie", "HI", s, 0.1), start=s) for s in (0, 1)]
    moved = {"low": [False, True] if inside else [False, False], "high": [True, False] if inside else [True, True]}
    res = {c.key: {"moved": m, "trans": 0.1} for c, m in zip(copies, moved[side])}
    if inside:
        assert special.one_moved("drvhv_tiehi", "HI", copies, res) is copies[moved[side].index(True)]
    else:
        with pytest.raises(Fail, match="drvhv_tiehi HI: [02] of its copies"):
            special.one_moved("drvhv_tiehi", "HI", copies, res)


SWINGS = [("rise_swing", "low"), ("fall_swing", "low")]


@pytest.mark.parametrize("kind,side,inside", cases(SWINGS))
def test_edge_swing_at_its_limit(kind, side, inside, tt):
    """waves.edge: an output that moves 1 mV more than SWING of its supply across its window is an
    edge (delay and transition measured); 1 mV less, no edge (the bench's window runs again)."""
    t = np.linspace(0.0, 4e-9, 401)
    s = waves.SWING * V + (MV if inside else -MV)
    vin = np.interp(t, [0.0, 1e-9, 1.2e-9, 4e-9], [0.0, 0.0, V, V])
    if kind == "rise_swing":
        vout = np.interp(t, [0.0, 1.1e-9, 1.5e-9, 4e-9], [0.0, 0.0, s, s])
    else:
        vout = np.interp(t, [0.0, 1.1e-9, 1.5e-9, 4e-9], [V, V, V - s, V - s])
    e = waves.edge(t, vin, vout, V, V, 0.0, 4e-9, tt.ctx.th)
    assert (e is not None) is inside
    if inside:
        assert e["dir"] == (1 if kind == "rise_swing" else -1) and e["trans"] > 0


class FakeBench:
    def __init__(self):
        self.vs, self.out_sup, self.supply, self.cell = {"VPWR": V}, {"X": "VPWR"}, {"A": "VPWR"}, "drvhv_schmitt_1"


CROSS = [("crossings", "low"), ("crossings", "high")]


@pytest.mark.parametrize("kind,side,inside", cases(CROSS))
def test_schmitt_sweep_one_crossing(kind, side, inside):
    """special.Sweep.measure: the output crosses half its supply exactly once on each ramp;
    no crossing (low) or two (high) on the ramp up is a Fail."""
    sw = special.Sweep(FakeBench(), "A", "X", {})
    t0, r = special.SWEEP_T0, special.SWEEP_RAMP
    t = np.linspace(0.0, t0 + 2 * r + 10e-9, 20001)
    a = np.interp(t, [0.0, t0, t0 + r, t0 + 2 * r], [0.0, 0.0, V, 0.0])
    up = [(t0 + 0.6 * r, V)]                            # one clean switch up at 60 % of the ramp
    if not inside:
        up = [] if side == "low" else [(t0 + 0.5 * r, V), (t0 + 0.55 * r, 0.0), (t0 + 0.6 * r, V)]
    pts_t, pts_v = [0.0], [0.0]
    for tc, lv in up:
        pts_t += [tc - 1e-9, tc + 1e-9]
        pts_v += [pts_v[-1], lv]
    if not up:      # switches only after the ramp has turned: not on the way up
        pts_t += [t0 + r + 5e-9, t0 + r + 7e-9]
        pts_v += [0.0, V]
    pts_t += [t0 + 1.6 * r - 1e-9, t0 + 1.6 * r + 1e-9, t[-1]]
    pts_v += [V, 0.0, 0.0]
    y = np.interp(t, pts_t, pts_v)
    w = {"time": t, "v(a_q0)": a, "v(y_q0)": y}
    if inside:
        got = sw.measure(w, "q0", 1)
        assert got["up"] == pytest.approx(0.6 * V, abs=0.01) and got["down"] == pytest.approx(0.4 * V, abs=0.01)
    else:
        with pytest.raises(Fail, match="never crossed" if side == "low" else "crossed half its supply 3 times"):
            sw.measure(w, "q0", 1)


ORDER = [("pwl", "low"), ("stimulus", "low")]


@pytest.mark.parametrize("kind,side,inside", cases(ORDER))
def test_stimulus_points_in_order(kind, side, inside):
    """waves.pwl and seq.ordered: a ramp that starts 1 fs after the previous one ends is in order;
    one that starts where it ends (the same instant twice) is not (a Fail / False). seq.ordered
    over a search's range: the moving edge is checked at both ends of it."""
    u = 2.0 ** -33                     # s (~0.12 ns): times in whole units add up exactly
    r = u                               # each ramp's full length
    gap = 2.0 ** -50 if inside else 0.0     # ~1 fs, or none: the next ramp starts where this one ends
    if kind == "pwl":
        edges = [(8 * u, V, r), (8 * u + r + gap, 0.0, r)]
        if inside:
            assert waves.pwl(0.0, edges).startswith("PWL(")
        else:
            with pytest.raises(Fail, match="overlap"):
                waves.pwl(0.0, edges)
    else:
        rng = (-8 * u, 16 * u)          # the data edge at 24 u - x: nearest the fixed one at the range's top
        moving = (24 * u, -1, 0, r)
        start = 24 * u - rng[1] - r / 2
        events = [(start - r / 2 - gap, 0, 1, r), moving]
        assert seq.ordered(events, rng) is inside
        assert seq.ordered(events, (rng[0], rng[0])) is True       # the range's bottom alone: in order


ROOM = [("room", "high")]


@pytest.mark.parametrize("kind,side,inside", cases(ROOM))
def test_search_room_at_its_limit(kind, side, inside):
    """seq.Search: a stimulus that first fits with the edge under test at the last grid point not
    past SEARCH_LAST is searched there; one that needs the next grid point has no room (a Fail)."""
    n_last = math.floor((seq.SEARCH_LAST - seq.SEARCH_T0) / seq.SEARCH_DT + 1e-6)
    t_need = seq.SEARCH_T0 + (n_last if inside else n_last + 1) * seq.SEARCH_DT
    r = seq.FAST
    lead = t_need - r / 2 - 0.1e-9          # the data edge ends 0.1 ns before t = 0 until T reaches t_need

    def build(T):
        s = seq.Stim({"D": 0, "CLK": 0})
        s.set(T - lead, {"D": 1}, r)
        s.set(T, {"CLK": 1}, r)
        return s, "end", 1
    if inside:
        s = seq.Search(("D",), "drvhv_dfrtp_1 D setup", [build], ("CLK", "rise"), (0.0, 0.0), 0.1e-9)
        assert s.T == pytest.approx(t_need, abs=1e-15) and s.T <= seq.SEARCH_LAST
    else:
        assert t_need > seq.SEARCH_LAST
        with pytest.raises(Fail, match="no room"):
            seq.Search(("D",), "drvhv_dfrtp_1 D setup", [build], ("CLK", "rise"), (0.0, 0.0), 0.1e-9)


SEARCH = [("monotonic", "high"), ("bracket", "high"), ("failing_points", "low"), ("safe_end", "exact")]


@pytest.mark.parametrize("kind,side,inside", cases(SEARCH))
def test_search_result_at_its_limits(kind, side, inside):
    """seq.search_result, a search's rounds [(round, point, ok)] from the safe end (the range's
    top) down: monotonic: the largest failing point one RES below the smallest passing one passes,
    at it fails; bracket: a last bracket RES x 1.001 x (1 - 0.1 %) wide passes, x (1 + 0.1 %)
    fails; failing_points: one failing point passes, none (it passes down to the range's bottom)
    fails; safe_end: the first round (the range's top) passing passes, failing fails."""
    lo_r, hi_r = -1e-9, 3e-9
    x = 0.1e-9
    if kind == "monotonic":
        rounds = [(0, hi_r, 1), (1, x, 1), (2, x - seq.RES if inside else x, 0)]
    elif kind == "bracket":
        w = seq.RES * 1.001 * (1 - STEP if inside else 1 + STEP)
        rounds = [(0, hi_r, 1), (1, x, 1), (2, x - w, 0)]
    elif kind == "failing_points":
        rounds = [(0, hi_r, 1), (1, x, 1)] + ([(2, x - seq.RES, 0)] if inside else [])
    else:
        rounds = [(0, hi_r, 1 if inside else 0), (1, hi_r - seq.RES, 0)]
    if inside:
        got = seq.search_result(rounds, lo_r, "search")
        assert got == pytest.approx(min(p for _, p, ok in rounds if ok == 1) * 1e9, rel=1e-12)
    else:
        with pytest.raises(Fail, match={"monotonic": "not monotonic", "bracket": "stopped with the bracket",
                                        "failing_points": "cannot decide", "safe_end": "fails at the safe end"}[kind]):
            seq.search_result(rounds, lo_r, "search", hi_r)
    with pytest.raises(Fail):       # a verdict that is not a number is no pass
        seq.search_result([(0, hi_r, math.nan), (1, x, 1), (2, x - seq.RES, 0)], lo_r, "search")
    with pytest.raises(Fail, match="out of order"):
        seq.search_result([(1, hi_r, 1), (0, x - seq.RES, 0)], lo_r, "search")


STEPS = [("energy_step", "low")]


@pytest.mark.parametrize("kind,side,inside", cases(STEPS))
def test_one_transient_at_its_limit(kind, side, inside):
    """comb.one_transient: an input ramp whose print step (a twentieth of it) reaches ENERGY_STEP
    runs one transient for delays and energies; 0.1 % shorter, the energies get their own."""
    edge = 20 * comb.ENERGY_STEP
    assert comb.step(edge) == comb.ENERGY_STEP and comb.step(edge * (1 - STEP)) < comb.ENERGY_STEP
    assert comb.one_transient(edge if inside else edge * (1 - STEP)) is inside


LOAD = [("largest_load", "low"), ("largest_load", "high")]


def limit_case(side, inside):
    """A max_capacitance placed against its tables' largest load y1: low just below the 1e-9
    band (past) or in it; high just above it (past) or in it. The output's transition there is
    half max_transition, which is the tables' largest input transition."""
    y1, x1 = 0.16, 1.5
    rel = (2e-9 if not inside else 0.5e-9) * (1 if side == "high" else -1)
    return y1 * (1 + rel), x1, y1, 0.5 * x1


def judge_limits(items):
    return {i.entry: (i.lib, i.sim, judge.verdict(i, TOL)) for i in items}


@pytest.mark.parametrize("kind,side,inside", cases(LOAD))
def test_largest_load_at_its_limits(kind, side, inside):
    """special.beside_load through special.limit_items and seq.arc_items: a max_capacitance at
    the tables' largest load (within a relative 1e-9) holds the output to the largest input
    transition (max_transition = that transition passes); just below, the output's own transition
    is compared with max_transition (half of it: fails); just above, the max_capacitance itself
    is an entry that fails (the library's max_capacitance is never past its tables)."""
    mc, x1, y1, meas = limit_case(side, inside)
    want = {"low": "at" if inside else "below", "high": "at" if inside else "past"}[side]
    assert special.beside_load(mc, y1) == want
    cp = SimpleNamespace(key=("arc", "X", "A"), pin="A")
    lims = {"X": (mc, x1, 0.01, x1, y1, [cp])}
    res = {cp.key: {"rise": meas, "fall": 0.9 * meas}}
    got_special = judge_limits(special.limit_items("drvhv_buf_2", lims, res))
    c = SimpleNamespace(cell="drvhv_dfrtp_1")
    t = SimpleNamespace(x=[0.01, x1], y=[0.002, y1])
    plan = {"arcs": [], "clock": [], "limits": [("Q", mc, x1, t, [cp])]}
    got_seq = judge_limits(seq.arc_items(c, plan, {cp.key: {"rise_transition": meas, "fall_transition": 0.9 * meas}},
                                         [(0, 0)]))
    for got in (got_special, got_seq):
        assert got["max_transition"][2] is (want != "below"), got
        assert ("max_capacitance" in got) is (want == "past"), got
        if want == "past":
            assert got["max_capacitance"] == (mc, y1, False), got


RETRY = [("arcs", "high"), ("copies", "high"), ("special", "high"), ("search_step", "high")]


class Slow:
    """A copy still moving (Unsettled) on its first `n` tries."""
    analysis, step = "tran", 1e-11

    def __init__(self, n):
        self.n, self.tries, self.key = n, 0, ("slow",)

    def end(self, scale):
        return 1e-9 * scale

    def add(self, deck, *a):
        deck.add("* a copy")

    def measure(self, w, tag, scale):
        self.tries += 1
        if self.tries <= self.n:
            raise comb.Unsettled("still moving")
        return {"scale": scale}


@pytest.mark.parametrize("kind,side,inside", cases(RETRY))
def test_retries_at_their_limit(kind, side, inside, monkeypatch, tt):
    """A bench whose window has not settled runs again with windows twice as long, at most
    RETRIES times (comb.Arcs.run, seq.run_copies, special.Bench._run): settled on the last
    retry it is measured, one later it raises. A search stopped by ngspice's 'timestep too
    small' runs again with a smaller step, three steps in all (seq.run_searches)."""
    runs = []
    monkeypatch.setattr(spice, "run", lambda ctx, deck, analyses, control=None: runs.append(deck.name)
                        or {k: {} for k in analyses})
    n = comb.RETRIES if inside else comb.RETRIES + 1
    if kind == "search_step":
        calls = []

        def search(c, net, s, name, tmax):
            calls.append(tmax)
            if len(calls) <= (2 if inside else 3):
                raise Fail("ngspice: timestep too small")
            return 0.1
        monkeypatch.setattr(seq, "run_search", search)
        if inside:
            assert seq.run_searches(None, None, None, "search_0") == 0.1
        else:
            with pytest.raises(Fail, match="timestep too small"):
                seq.run_searches(None, None, None, "search_0")
        assert calls == [seq.SEARCH_TMAX, seq.SEARCH_TMAX * 0.7, seq.SEARCH_TMAX * 0.45][:len(calls)]
        assert len(calls) == 3
        return
    slow = Slow(n)
    if kind == "arcs":
        arcs = comb.Arcs.__new__(comb.Arcs)
        key = ("Y", "A", (), 0.1, 0.01)
        arcs.ctx, arcs.cell, arcs.reqs, arcs.results = tt.ctx, "drvhv_inv_1", {key: 0}, {}
        arcs.load_max = {(0.1, 0.01): 0.16}
        arcs.add = lambda deck, net, slew, load: [(key, 0)]
        arcs._timing = lambda w, key, k, half: {"dirs": [1, -1], **slow.measure(w, "t0", half)}
        arcs._energy = lambda *a: {}
        go = lambda: arcs.run(None) or arcs.results   # noqa: E731
    elif kind == "copies":
        c = SimpleNamespace(cell="drvhv_dfrtp_1", ctx=tt.ctx)
        go = lambda: seq.run_copies(c, None, "arcs", {"g": [slow]}, lambda label: 1e-11)   # noqa: E731
    else:
        b = special.Bench.__new__(special.Bench)
        b.cell, b.ctx = "drvhv_einvp_1", tt.ctx
        go = lambda: b._run("special_0", [slow], None)   # noqa: E731
    if inside:
        assert go()
    else:
        with pytest.raises(comb.Unsettled):
            go()
    assert len(runs) == comb.RETRIES + 1 and slow.tries == comb.RETRIES + 1


# ---- the file's header: thresholds and corner ----
HEADER = """library (t) {{
  input_threshold_pct_rise : 50; input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50; output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : {lo}; slew_lower_threshold_pct_fall : {lo_f};
  slew_upper_threshold_pct_rise : {hi}; slew_upper_threshold_pct_fall : {hi};
  slew_derate_from_library : 1.0;
  nom_temperature : {temp};
  voltage_map (VPWR, {vpwr}); voltage_map (VGND, 0);{lv}
  operating_conditions ({name}) {{ }}
}}
"""


def header(tmp_path, lo=20, hi=80, lo_f=None, temp=25, vpwr=3.3, lvpwr=None, name="tt_025C_3v30"):
    lv = f" voltage_map (LVPWR, {lvpwr!r});" if lvpwr is not None else ""
    p = tmp_path / "drvhv__t.lib"
    p.write_text(HEADER.format(lo=lo, lo_f=lo if lo_f is None else lo_f, hi=hi, temp=temp, vpwr=repr(vpwr), lv=lv,
                               name=name))
    return libread.Lib(p)


THRESH = [("slew_lo", "low"), ("slew_hi", "high"), ("order", "low"), ("rise_fall", "low"), ("rise_fall", "high")]


@pytest.mark.parametrize("kind,side,inside", cases(THRESH))
def test_thresholds_at_their_limits(kind, side, inside, tmp_path):
    """libread.thresholds: 0 <= slew_lo < slew_hi <= 1. slew_lo at 0 % reads, -0.001 % raises;
    slew_hi at 100 % reads, 100.001 % raises; slew_hi 0.001 % above slew_lo reads, equal raises;
    a fall threshold within 1e-9 (as a fraction) of its rise reads (5e-10), 2e-9 off raises."""
    if kind == "slew_lo":
        lib = header(tmp_path, lo=0 if inside else -0.001)
    elif kind == "slew_hi":
        lib = header(tmp_path, hi=100 if inside else 100.001)
    elif kind == "order":
        lib = header(tmp_path, lo=40, hi=40.001 if inside else 40)
    else:
        d = (0.5e-9 if inside else 2e-9) * 100 * (1 if side == "high" else -1)
        lib = header(tmp_path, lo_f=f"{20 + d:.12f}")
    if inside:
        th = libread.thresholds(lib)
        assert 0 <= th["slew_lo"] < th["slew_hi"] <= 1
    else:
        with pytest.raises(Fail, match="out of order" if kind != "rise_fall" else "differs from its rise"):
            libread.thresholds(lib)


def test_thresholds_not_a_number_raise(tmp_path):
    """A slew threshold that is not a number is no threshold: it raises."""
    with pytest.raises(Fail):
        libread.thresholds(header(tmp_path, lo="nan"))


CORNER = [("vpwr", "low"), ("vpwr", "high"), ("temp", "low"), ("temp", "high"), ("lvpwr", "low"), ("lvpwr", "high")]


@pytest.mark.parametrize("kind,side,inside", cases(CORNER))
def test_corner_at_its_limits(kind, side, inside, tmp_path):
    """libread.corner_of: the operating_conditions name's supply, temperature and low supply agree
    with voltage_map and nom_temperature within 1e-9: 5e-10 off reads, 2e-9 off raises."""
    d = (0.5e-9 if inside else 2e-9) * (1 if side == "high" else -1)
    if kind == "vpwr":
        lib = header(tmp_path, vpwr=3.3 + d)
    elif kind == "temp":
        lib = header(tmp_path, temp=f"{25 + d:.12f}")
    else:
        lib = header(tmp_path, lvpwr=1.8 + d, name="tt_025C_3v30_lv1v80")
    if inside:
        c = libread.corner_of(lib)
        assert c["supplies"]["VPWR"] == pytest.approx(3.3) and c["temp"] == pytest.approx(25)
    else:
        with pytest.raises(Fail, match="disagrees"):
            libread.corner_of(lib)


# ---- a search point's verdict, evaluated by ngspice itself (no circuit simulated) ----
RF = 7.0e-10            # s: the safe end's clock-to-Q delay
Q_LO, Q_HI = seq.KEEP * V, (1 - seq.KEEP) * V
GOOD = {"end": {1: {"qe": V}, 0: {"qe": 0.0}},
        "capture": {1: {"qe": V, "dq": RF}, 0: {"qe": 0.0, "dq": RF}},
        "stay": {1: {"qx": V, "qn": V}, 0: {"qx": 0.0, "qn": 0.0}}}
# (kind, side): (copy kind, Q's expected level, measure, just inside, just past; None = never measured
# [, other measures]); rf "dq": the safe end, whose reference delay is its own
VERDICTS = {
    ("end_high", "low"): ("end", 1, "qe", Q_HI + MV, Q_HI - MV),
    ("end_low", "high"): ("end", 0, "qe", Q_LO - MV, Q_LO + MV),
    ("capture_high", "low"): ("capture", 1, "qe", Q_HI + MV, Q_HI - MV),
    ("capture_low", "high"): ("capture", 0, "qe", Q_LO - MV, Q_LO + MV),
    ("stay_low", "high"): ("stay", 0, "qx", Q_LO - MV, Q_LO + MV),
    ("stay_high", "low"): ("stay", 1, "qn", Q_HI + MV, Q_HI - MV),
    ("push_out", "high"): ("capture", 1, "dq", seq.PUSH_OUT * RF * (1 - STEP), seq.PUSH_OUT * RF * (1 + STEP)),
    ("unset_qe", "exact"): ("end", 1, "qe", V, None),
    ("unset_dq", "exact"): ("capture", 1, "dq", RF, None),
    ("unset_dq_safe_end", "exact"): ("capture", 1, "dq", RF, None, {"rf": "dq"}),
    ("unset_qx", "exact"): ("stay", 0, "qx", 0.0, None),
    ("unset_qn", "exact"): ("stay", 1, "qn", V, None),
}


def verdict_cases():
    """{(kind, side, variant): ([(copy kind, level, measures)], verdict of each copy)}: the copy
    alone just inside / past, and just past as the middle one of three copies (a search point of
    three data patterns) whose others pass."""
    out = {}
    for (kind, side), (ck, lvl, name, good, bad, *more) in VERDICTS.items():
        extra = more[0] if more else {}
        for variant, value in (("inside", good), ("past", bad)):
            m = {**GOOD[ck][lvl], **extra, name: value}
            out[(kind, side, variant)] = ([(ck, lvl, m)], [variant == "inside"])
        m = {**GOOD[ck][lvl], **extra, name: bad}
        out[(kind, side, "one_bad")] = ([("end", 0, GOOD["end"][0]), (ck, lvl, m), ("capture", 1, GOOD["capture"][1])],
                                        [True, False, True])
    return out


VERDICT_CASES = verdict_cases()


@pytest.fixture(scope="module")
def search_verdicts(tmp_path_factory):
    """Every case's copy verdicts and point verdict, evaluated by one ngspice process from the
    audit's own expressions (seq.search_unset, seq.search_ok, seq.search_all)."""
    from driverows import tools
    d = tmp_path_factory.mktemp("search_verdicts")
    lines = ["* the audit's search verdicts", "V1 a 0 1", "R1 a 0 1k", ".control", "set num_threads=1",
             "set noaskquit"]
    keys = sorted(VERDICT_CASES)
    for n, key in enumerate(keys):
        copies, _ = VERDICT_CASES[key]
        oks = []
        for k, (ck, lvl, m) in enumerate(copies):
            lines += seq.search_unset(k, V)
            lines += [f"let {name}{k} = {v!r}" for name, v in m.items() if v is not None and name != "rf"]
            rf = f"dq{k}" if m.get("rf") == "dq" else repr(RF)
            lines += [f"let rf{k} = {rf}", f"let ok{k} = {seq.search_ok(k, ck, lvl, V)}"]
            oks.append(f"ok{k}")
        lines += [f"let okall = {seq.search_all(oks)}",
                  f"echo CASE {n} $&okall " + " ".join(f"$&{o}" for o in oks)]
    lines += [".endc", ".end", ""]
    (d / "verdicts.spi").write_text("\n".join(lines))
    _, log = tools.ngspice("verdicts.spi", d)
    got = {}
    for ln in log.splitlines():
        tok = ln.split()
        if tok[:1] == ["CASE"]:
            got[keys[int(tok[1])]] = [round(float(x)) for x in tok[2:]]
    assert sorted(got) == keys, log[-2000:]
    return got


@pytest.mark.parametrize("key", [pytest.param(k, id="-".join(k)) for k in sorted(VERDICT_CASES)])
def test_search_point_verdict_at_its_limits(key, search_verdicts):
    """seq.search_ok, in ngspice: Q's end 1 mV inside KEEP of the supply from its rail passes,
    1 mV past fails (an 'end' copy and a 'capture' copy, each level); Q's max / min during a
    'stay' likewise; a capture's delay at PUSH_OUT times the safe end's x (1 - 0.1 %) passes,
    x (1 + 0.1 %) fails; each measure never found fails (a delay never found also at the safe
    end, where it is its own reference). seq.search_all: one copy past among
    copies that pass fails the point, and only that copy's verdict is 0."""
    copies, want = VERDICT_CASES[key]
    got = search_verdicts[key]
    assert got[1:] == [int(w) for w in want], (key, got)
    assert got[0] == int(all(want)), (key, got)


def test_search_verdict_of_an_unknown_kind_raises():
    with pytest.raises(Fail):
        seq.search_ok(0, "settle", 1, V)
