"""The gates of the routed-block sign-off and of the physical checks, each held at its limit on
synthetic inputs (no block is routed, no heavy stage runs): a case just past the limit (the
check fails), one just inside (it passes), and, for a check over several items, one item past
among items inside (the check fails naming that item only).

- latch-up taps (checks.taps): n-diff to p-tap and p-diff to n-tap at latchup.2 (the relaxed
  column of tech/rules.yaml) +- 0.01 um, and a row's run between taps at RUN_FACTOR x latchup.2
  +- 0.01 um, on small GDS files whose rows are instances of the real drvhv_tap;
- antennas (checks.antenna): each layer's ratio of the rule table x 1.002 / x 0.998 on a gate
  whose poly is contacted up the stack to that layer;
- block STA (checks.block.sta_problems): setup slack with parasitics +- 1 ps around 0, fmax with
  parasitics +- 0.001 MHz around the ideal-wire fmax, at tt and ss; hold slack with parasitics
  +- 1 ps around 0 at tt and ff;
- DRC (checks.drc.failures): one marker in one deck while the other two decks stay at 0;
- margin checker (checks.margin): one grid step under the relaxed value per check kind, one cut
  per connection;
- LVS verdict (checks.lvs.netgen_match), XOR against the kit (checks.xor_kit.compare);
- kit comparison targets (checks.kit_compare.target_met, cells_above)."""
import math

import klayout.db as db
import pytest

from checks import antenna, block, damage, drc, lvs, margin, taps, xor_kit
from checks import kit_compare as kc
from driverows import BUILD_DIR, DriverowsError, registry
from driverows.platform import THICKNESS_UM
from driverows.rules import load_deck_rows, load_rules
from driverows.tech import load_layers

LM = load_layers()
GRID = 0.005            # the manufacturing grid (um): one step is the smallest geometric change
TAP_GDS = BUILD_DIR / "gds" / f"{taps.TAP_CELL}.gds"


def _box(x0, y0, x1, y1):
    return db.DBox(round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3))


def _put(layout, cell, name, box):
    cell.shapes(layout.layer(*LM[(name, "drawing")])).insert(_box(*box))


def _write(layout, path):
    layout.write(str(path))
    return path


# ---- latch-up taps ------------------------------------------------------------------------

def test_tap_limits_are_our_specification():
    """latchup.2 relaxed is 12 um in tech/rules.yaml; a run between taps may be twice that."""
    assert load_rules()["latchup.2"] == 12000 and taps.RUN_FACTOR == 2


@pytest.fixture(scope="module")
def tap_cell():
    """The real tap cell's p-tap, n-tap and nwell boxes (um, in the cell), from its GDS and the
    layer table: where the synthetic rows' diffusions are placed."""
    ly = db.Layout()
    ly.read(str(TAP_GDS))
    cell = ly.cell(taps.TAP_CELL)

    def region(name):
        return db.Region(cell.begin_shapes_rec(ly.layer(*LM[(name, "drawing")]))).merged()
    tap, psdm, nsdm, nwell = (region(n) for n in ("tap", "psdm", "nsdm", "nwell"))
    box = lambda r: tuple(round(v * ly.dbu, 3) for v in (r.bbox().left, r.bbox().bottom, r.bbox().right, r.bbox().top))
    out = {"ptap": box((tap & psdm) - nwell), "ntap": box(tap & nsdm & nwell), "nwell": box(nwell),
           "width": round(cell.bbox().width() * ly.dbu, 3), "pitch": round(cell.bbox().height() * ly.dbu, 3) + 2.0}
    assert ((tap & psdm) - nwell).count() == 1 and (tap & nsdm & nwell).count() == 1, out
    return out


def tap_block(path, cell, taps_at, ndiff=(), pdiff=()):
    """A GDS (top cell 'top') of rows of real drvhv_tap instances: taps_at [(row, x)]; ndiff /
    pdiff [(row, x0, x1)] strips in the p-tap's / n-tap's height band of that row, an n-diff
    (diff + nsdm, outside the nwell) or a p-diff (diff + psdm inside an nwell of its own)."""
    ly = db.Layout()
    ly.read(str(TAP_GDS))
    top = ly.create_cell("top")
    tc = ly.cell(taps.TAP_CELL)
    for row, x in taps_at:
        top.insert(db.DCellInstArray(tc.cell_index(), db.DTrans(x, row * cell["pitch"])))
    for row, x0, x1 in ndiff:
        y, (_, b, _, t) = row * cell["pitch"], cell["ptap"]
        _put(ly, top, "diff", (x0, y + b, x1, y + t))
        _put(ly, top, "nsdm", (x0 - 0.2, y + b - 0.2, x1 + 0.2, y + t + 0.2))
    for row, x0, x1 in pdiff:
        y, (_, b, _, t), nw = row * cell["pitch"], cell["ntap"], cell["nwell"]
        _put(ly, top, "diff", (x0, y + b, x1, y + t))
        _put(ly, top, "psdm", (x0 - 0.2, y + b - 0.2, x1 + 0.2, y + t + 0.2))
        _put(ly, top, "nwell", (x0 - 1.0, y + nw[1], x1 + 1.0, y + nw[3]))
    return _write(ly, path)


def _reach(cell, kind, x_tap, distance):
    """x of a diffusion's far edge `distance` um right of the tap of its kind in a tap at x_tap."""
    return round(x_tap + cell["ptap" if kind == "ndiff" else "ntap"][2] + distance, 3)


@pytest.mark.parametrize("kind, case", [(k, c) for k in ("ndiff", "pdiff") for c in ("past", "inside", "one_bad")],
                         ids=[f"{k}-high-{c}" for k in ("ndiff", "pdiff") for c in ("past", "inside", "one_bad")])
def test_diffusion_to_tap_at_latchup_2(kind, case, tap_cell, tmp_path):
    """Damage: a diffusion whose far corner lies latchup.2 + 0.01 um from the nearest tap of its
    kind in its row must be listed (and fail the verdict); at latchup.2 - 0.01 um it passes.
    One bad: two rows, each with a tap and diffusions of both kinds either side of it, each
    reaching latchup.2 - 0.01 um but one of `kind` reaching + 0.01 um: that diffusion alone is
    listed, at its far corner."""
    limit = load_rules()["latchup.2"] / 1000.0
    other = "pdiff" if kind == "ndiff" else "ndiff"
    if case in ("past", "inside"):
        d = limit + 0.01 if case == "past" else limit - 0.01
        strips = {kind: [(0, 2.0, _reach(tap_cell, kind, 0.0, d))], other: []}
        gds = tap_block(tmp_path / "t.gds", tap_cell, [(0, 0.0)], ndiff=strips["ndiff"], pdiff=strips["pdiff"])
    else:
        at = 20.0                          # one tap per row (no run between taps), diffusions either side

        def right_of(k, row, d):
            return (row, at + tap_cell["width"] + 0.5, _reach(tap_cell, k, at, d))

        def left_of(k, row, d):
            return (row, round(at + tap_cell["ptap" if k == "ndiff" else "ntap"][0] - d, 3), at - 0.5)
        strips = {k: [left_of(k, 0, limit - 0.01), right_of(k, 0, limit - 0.01), left_of(k, 1, limit - 0.01),
                      right_of(k, 1, limit + (0.01 if k == kind else -0.01))] for k in ("ndiff", "pdiff")}
        gds = tap_block(tmp_path / "t.gds", tap_cell, [(0, at), (1, at)], ndiff=strips["ndiff"], pdiff=strips["pdiff"])
    res = taps.tap_distances(gds, "top")
    assert res["limit"] == limit and res["diffusions"][kind] >= 1
    if case == "inside":
        assert not res["far"] and not taps.problems(res), res
        assert res["worst"][kind] == pytest.approx(limit - 0.01, abs=1e-6)
        assert taps.main([str(gds), "top"]) == 0
        return
    assert len(res["far"]) == 1, res["far"]
    (k, x, y, d) = res["far"][0]
    assert k == kind and d == pytest.approx(limit + 0.01, abs=1e-6)
    band = tap_cell["ptap" if kind == "ndiff" else "ntap"]
    row, at = (0, 0.0) if case == "past" else (1, 20.0)
    assert x == pytest.approx(_reach(tap_cell, kind, at, limit + 0.01)) and \
        row * tap_cell["pitch"] + band[1] <= y <= row * tap_cell["pitch"] + band[3], (x, y)
    problems = taps.problems(res)
    assert len(problems) == 1 and problems[0].startswith(f"{kind} at ({x:.3f}, {y:.3f})"), problems
    assert res["worst"][other] == pytest.approx(limit - 0.01 if case == "one_bad" else 0.0, abs=1e-6)
    assert taps.main([str(gds), "top"]) == 1


@pytest.mark.parametrize("case", ["past", "inside", "one_bad"], ids=[f"longest_run-high-{c}" for c in
                                                                      ("past", "inside", "one_bad")])
def test_run_between_taps_at_twice_latchup_2(case, tap_cell, tmp_path):
    """Damage: two taps of a row RUN_FACTOR x latchup.2 + 0.01 um apart (edge to edge) fail the
    verdict (and the check's exit status) though no diffusion is far; - 0.01 um passes. One bad:
    three rows, one run past, the others inside: that row alone is named."""
    limit = load_rules()["latchup.2"] / 1000.0
    w, step = tap_cell["width"], {"past": 0.01, "inside": -0.01}
    if case == "one_bad":
        gaps = {0: taps.RUN_FACTOR * limit - 0.01, 1: taps.RUN_FACTOR * limit + 0.01, 2: 5.0}
    else:
        gaps = {0: taps.RUN_FACTOR * limit + step[case]}
    gds = tap_block(tmp_path / "t.gds", tap_cell, [(r, x) for r, g in gaps.items() for x in (0.0, round(w + g, 3))])
    res = taps.tap_distances(gds, "top")
    assert not res["far"] and res["longest_run"] == pytest.approx(max(gaps.values()), abs=1e-6)
    assert sorted(r[3] for r in res["runs"]) == pytest.approx(sorted(gaps.values()), abs=1e-6)
    problems = taps.problems(res)
    if case == "inside":
        assert not problems and taps.main([str(gds), "top"]) == 0
        return
    bad_row = 1 if case == "one_bad" else 0
    (y,) = [r[0] for r in res["runs"] if r[3] == pytest.approx(gaps[bad_row], abs=1e-6)]
    assert problems == [f"row at y {y:.3f}: {gaps[bad_row]:.2f} um between the taps at x {w:.3f} and {w + gaps[bad_row]:.3f}, "
                        f"over {taps.RUN_FACTOR} x latchup.2 ({taps.RUN_FACTOR * limit:g} um)"], problems
    assert taps.main([str(gds), "top"]) == 1


def _tap_result(**change):
    res = {"limit": 12.0, "far": [], "taps": {"ptap": 3, "ntap": 3}, "longest_run": 20.0,
           "runs": [(0.0, 1.44, 21.44, 20.0)], "worst": {"ndiff": 1.0, "pdiff": 1.0}}
    res.update(change)
    return res


@pytest.mark.parametrize("change", [{"limit": float("nan")}, {"limit": None}, {"longest_run": float("nan")},
                                    {"runs": [(0.0, 1.44, 21.44, float("nan"))]}, {"taps": {"ptap": 3}}],
                         ids=["limit_nan", "limit_none", "longest_run_nan", "run_nan", "ntap_count_missing"])
def test_tap_verdict_refuses_a_result_it_cannot_judge(change):
    """A result with a figure missing, None or NaN is an error, never a pass."""
    assert not taps.problems(_tap_result())
    with pytest.raises((DriverowsError, KeyError)):
        taps.problems(_tap_result(**change))


@pytest.mark.parametrize("kind, case", [(k, c) for k in ("ptap", "ntap") for c in ("past", "inside")],
                         ids=[f"{k}-exact-{c}" for k in ("ptap", "ntap") for c in ("past", "inside")])
def test_tap_verdict_needs_a_tap_of_each_kind(kind, case):
    """No tap of a kind in the block (0) fails; one passes."""
    counts = {"ptap": 1, "ntap": 1, kind: 0 if case == "past" else 1}
    got = taps.problems(_tap_result(taps=counts))
    assert got == ([f"no {kind} in the block"] if case == "past" else []), got


# ---- antennas -----------------------------------------------------------------------------

ANTENNA_SPEC = {"ant.li1_side": 60, "ant.met_side": 320, "ant.mcon_area": 2.4, "ant.via_area": 4.8}
PAD = {"li1": 0.6, "mcon": 0.17, "met1": 0.6, "via": 0.15, "met2": 0.6, "via2": 0.2, "met3": 0.8,
       "via3": 0.2, "met4": 0.8, "via4": 0.8, "met5": 1.6}
GATE_W, GATE_L = 2.0, 0.5          # one gate of 1 um2


def test_antenna_ratios_are_our_specification():
    rules = load_rules()
    assert {k: rules[k] / 1000.0 for k in ANTENNA_SPEC} == ANTENNA_SPEC
    assert antenna.RULE == {"li1": "ant.li1_side", "mcon": "ant.mcon_area", **{f"met{k}": "ant.met_side" for k in
                            range(1, 6)}, **{v: "ant.via_area" for v in ("via", "via2", "via3", "via4")}}


def antenna_net(layout, top, ox, oy, layer, factor):
    """One gate (poly over diff, GATE_W x GATE_L) with its poly contacted up the stack to `layer`:
    each lower layer a small landing (far inside its own ratio), `layer` sized so its ratio is
    `factor` x the rule table's: a wire of side area perimeter x thickness, or a cut of that area.
    Returns the drawn ratio over the rule's and the centre of the `layer` shape."""
    put = lambda name, *b: _put(layout, top, name, b)
    put("diff", ox, oy, ox + GATE_L * 2, oy + GATE_W)
    put("poly", ox + GATE_L / 2, oy - 0.5, ox + GATE_L * 1.5, oy + GATE_W + 1.0)
    put("poly", ox, oy + GATE_W + 1.0, ox + 1.0, oy + GATE_W + 2.0)
    cx, cy = ox + 0.5, oy + GATE_W + 1.5
    put("licon1", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
    for name in antenna.STACK[:antenna.STACK.index(layer)]:
        h = PAD[name] / 2
        put(name, cx - h, cy - h, cx + h, cy + h)
    gate = GATE_W * GATE_L
    limit = load_rules()[antenna.RULE[layer]] / 1000.0
    if layer in THICKNESS_UM:
        w, t = 0.5, THICKNESS_UM[layer]
        length = round(limit * gate * factor / (2 * t) - w, 3)
        box = (cx - 0.25, cy - w / 2, cx - 0.25 + length, cy + w / 2)
        drawn = 2 * (w + length) * t / gate
    else:
        h = 2.0
        length = round(limit * gate * factor / h, 3)
        box = (cx - 0.1, cy - h / 2, cx - 0.1 + length, cy + h / 2)
        drawn = length * h / gate
    put(layer, *box)
    return drawn / limit, ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


@pytest.mark.parametrize("layer, case", [(lay, c) for lay in antenna.STACK for c in ("past", "inside", "one_bad")],
                         ids=[f"{lay}-high-{c}" for lay in antenna.STACK for c in ("past", "inside", "one_bad")])
def test_antenna_ratio_at_its_limit(layer, case, tmp_path):
    """Damage: `layer` on a gate's net sized to its rule-table ratio x 1.002 must be listed at
    that layer's step only; x 0.998 passes. One bad: two gates on two nets, one x 1.002 and one
    x 0.998 on `layer` (a third far inside): only the first net's shape is listed."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("ant")
    factors = {"past": [1.002], "inside": [0.998], "one_bad": [0.998, 1.002, 0.5]}[case]
    nets = [antenna_net(ly, top, 0.0, 10.0 * i, layer, f) for i, f in enumerate(factors)]
    res = antenna.check_antennas(_write(ly, tmp_path / "ant.gds"), "ant")
    assert res["gates"] == len(factors)
    for (drawn, _), f in zip(nets, factors):     # the drawn ratio is the one asked for, to 0.05 %
        assert drawn == pytest.approx(f, abs=5e-4) and (drawn > 1) == (f > 1), (drawn, f)
    if case == "inside":
        assert not res["violations"] and not any(res["steps"].values()), res
        return
    bad = nets[factors.index(1.002)][1]
    assert res["steps"] == {lay: int(lay == layer) for lay in antenna.STACK}, res["steps"]
    assert res["violations"] == [(layer, pytest.approx(bad[0], abs=1e-3), pytest.approx(bad[1], abs=1e-3))], \
        (res["violations"], bad)
    assert antenna.main([str(tmp_path / "ant.gds"), "ant"]) == 1


ANTENNA_COUNT_CASES = {"openroad-exact-inside": (0, [], []), "openroad-exact-past": (1, [], ["OpenROAD"]),
                       "ours-exact-inside": (0, [], []), "ours-exact-past": (0, [("met2", 1.0, 2.0)], ["met2"])}


@pytest.mark.parametrize("case", sorted(ANTENNA_COUNT_CASES))
def test_block_antenna_verdict(case):
    """The block's antennas pass with 0 OpenROAD net violations and no listed shape of ours: one
    OpenROAD violation, or one shape of ours (named alone while OpenROAD reports 0), fails. No
    OpenROAD count (its check did not run) is an error."""
    n, ours, named = ANTENNA_COUNT_CASES[case]
    got = block.antenna_problems({"openroad": n, "violations": ours})
    assert [g.split()[0] for g in got] == named, got
    with pytest.raises(DriverowsError):
        block.antenna_problems({"openroad": None, "violations": []})


# ---- block STA ----------------------------------------------------------------------------

# the spec's corners (block/<design>/spec.yaml): setup at tt and ss, hold at tt and ff
CORNERS = ("tt_025C_3v30", "ss_100C_3v30")
HOLD = ("tt_025C_3v30", "ff_n40C_3v30")


def sta_pair(slack=None, fmax=None, hold=None):
    """({corner: ideal-wire figures}, {corner: figures with parasitics}, {corner: hold figures})
    of a block meeting its clock and its hold checks with margin; slack / fmax / hold:
    {corner: value} set with parasitics."""
    sta = {c: {"period": 10.0, "slack": 5.0, "fmax_mhz": 200.0} for c in CORNERS}
    spef = {c: {"period": 10.0, "slack": 4.5, "fmax_mhz": 190.0} for c in CORNERS}
    held = {c: {"slack": 0.3} for c in HOLD}
    for c, v in (slack or {}).items():
        spef[c]["slack"] = v
    for c, v in (fmax or {}).items():
        spef[c]["fmax_mhz"] = v
    for c, v in (hold or {}).items():
        held[c]["slack"] = v
    return sta, spef, held


STA_CASES = {
    "slack-low-past": ({"slack": {c: -0.001 for c in CORNERS}}, list(CORNERS)),
    "slack-low-inside": ({"slack": {c: 0.001 for c in CORNERS}}, []),
    "slack-low-one_bad": ({"slack": {"tt_025C_3v30": 0.001, "ss_100C_3v30": -0.001}}, ["ss_100C_3v30"]),
    # exactly 0 fails: the tests have always asked for a slack above 0 (meeting the clock with some
    # margin; OpenSTA's figure is rounded, so a printed 0 may be a small negative)
    "slack-low-zero": ({"slack": {c: 0.0 for c in CORNERS}}, list(CORNERS)),
    "fmax-high-past": ({"fmax": {c: 200.001 for c in CORNERS}}, list(CORNERS)),
    "fmax-high-inside": ({"fmax": {c: 199.999 for c in CORNERS}}, []),
    "fmax-high-one_bad": ({"fmax": {"tt_025C_3v30": 199.999, "ss_100C_3v30": 200.001}}, ["ss_100C_3v30"]),
    # equal fails: parasitics that slow nothing were not read
    "fmax-high-equal": ({"fmax": {c: 200.0 for c in CORNERS}}, list(CORNERS)),
    "hold-low-past": ({"hold": {c: -0.001 for c in HOLD}}, list(HOLD)),
    "hold-low-inside": ({"hold": {c: 0.001 for c in HOLD}}, []),
    "hold-low-one_bad": ({"hold": {"tt_025C_3v30": 0.001, "ff_n40C_3v30": -0.001}}, ["ff_n40C_3v30"]),
    # exactly 0 fails, as for setup
    "hold-low-zero": ({"hold": {c: 0.0 for c in HOLD}}, list(HOLD)),
}


@pytest.mark.parametrize("case", sorted(STA_CASES))
def test_block_timing_verdict_at_its_limit(case):
    """Worst setup slack with parasitics +- 1 ps around 0 ns, fmax with parasitics +- 0.001 MHz
    around the ideal-wire fmax, worst hold slack with parasitics +- 1 ps around 0 ns, at every
    corner or at one corner alone among a passing one (ss for setup, ff for hold): the failing
    corners, and only they, are named for that term, and no other term fails."""
    change, failing = STA_CASES[case]
    term = case.split("-")[0]
    got = block.sta_problems(*sta_pair(**change))
    assert [(c, t) for c, t, _ in got] == [(c, term) for c in sorted(failing)], got


@pytest.mark.parametrize("damage", ["slack_none", "slack_nan", "fmax_missing", "corner_missing", "ideal_inf",
                                    "hold_nan", "hold_none", "hold_corners_none"])
def test_block_timing_verdict_refuses_what_it_cannot_judge(damage):
    """A figure missing, None, NaN or infinite, a setup corner without its ideal-wire twin, or
    no hold figure at all is an error, never a pass."""
    sta, spef, hold = sta_pair()
    assert not block.sta_problems(sta, spef, hold)
    if damage == "slack_none":
        spef["ss_100C_3v30"]["slack"] = None
    elif damage == "slack_nan":
        spef["tt_025C_3v30"]["slack"] = float("nan")
    elif damage == "fmax_missing":
        del spef["ss_100C_3v30"]["fmax_mhz"]
    elif damage == "corner_missing":
        del spef["ss_100C_3v30"]
    elif damage == "hold_nan":
        hold["ff_n40C_3v30"]["slack"] = float("nan")
    elif damage == "hold_none":
        hold["tt_025C_3v30"]["slack"] = None
    elif damage == "hold_corners_none":
        hold = {}
    else:
        sta["tt_025C_3v30"]["fmax_mhz"] = float("inf")
    with pytest.raises((DriverowsError, KeyError)):
        block.sta_problems(sta, spef, hold)


GCD_CASES = {"cells-high-past": ("cells", 0), "cells-high-inside": ("cells", -1),
             "area-high-past": ("area", 0.0), "area-high-inside": ("area", -0.01)}


@pytest.mark.parametrize("case", sorted(GCD_CASES))
def test_gcd_smaller_than_before_at_its_limit(case):
    """gcd must use fewer logic cells and less cell area than GCD_BEFORE: the same count (or
    area) fails, one cell (0.01 um2) fewer passes."""
    assert block.GCD_BEFORE == {"commit": "ab5dc88", "area_um2": 15177.0, "logic_cells": 392}
    what, step = GCD_CASES[case]
    b = block.GCD_BEFORE
    area = b["area_um2"] + step if what == "area" else b["area_um2"] - 100
    cells = b["logic_cells"] + step if what == "cells" else b["logic_cells"] - 10
    got = block.smaller_than_before(area, cells)
    assert len(got) == (1 if case.endswith("past") else 0), got
    if got:
        assert ("logic cells" if what == "cells" else "cell area") in got[0]
    with pytest.raises(DriverowsError):
        block.smaller_than_before(float("nan"), cells)


@pytest.mark.parametrize("case", ["past", "inside", "one_bad"], ids=[f"usage-low-{c}" for c in
                                                                      ("past", "inside", "one_bad")])
def test_every_cell_used_at_its_limit(case):
    """counter8 uses every cell: a cell at 0 instances fails (named alone among cells used once);
    one instance passes."""
    cells = registry.cell_names()
    usage = {c: 1 for c in cells}
    if case == "past":
        usage = {c: 0 for c in cells}
    elif case == "one_bad":
        usage[cells[len(cells) // 2]] = 0
    got = block.unused_cells(usage)
    assert got == {"past": cells, "inside": [], "one_bad": [cells[len(cells) // 2]]}[case]
    with pytest.raises((DriverowsError, KeyError)):
        block.unused_cells({c: 1 for c in cells[1:]})


def _gls_out(*checks, end=True):
    return "".join(f"CHECK step {i} {s}\n" for i, s in enumerate(checks)) + ("GLS PASS\n" if end else "")


GLS_CASES = {
    "check-exact-inside": (0, _gls_out("PASS", "PASS", "PASS"), []),
    "check-exact-past": (0, _gls_out("FAIL"), ["step 0"]),
    # a testbench that printed GLS PASS despite a failed check still fails, naming that check
    "check-exact-one_bad": (0, _gls_out("PASS", "FAIL", "PASS"), ["step 1"]),
    "exit-exact-inside": (0, _gls_out("PASS"), []),
    "exit-exact-past": (1, _gls_out("PASS"), []),
    "count-low-inside": (0, _gls_out("PASS"), []),
    "count-low-past": (0, _gls_out(), []),
    "end-exact-inside": (0, _gls_out("PASS"), []),
    "end-exact-past": (0, _gls_out("PASS", end=False), []),
}


@pytest.mark.parametrize("case", sorted(GLS_CASES))
def test_gate_level_simulation_verdict(case):
    """The routed netlist's simulation passes on exit 0, at least one CHECK line, every CHECK PASS
    and GLS PASS printed: one failed check among passing ones (named alone), a non-zero exit, no
    CHECK line or no GLS PASS each fail."""
    code, out, failed = GLS_CASES[case]
    got = block.gls_verdict(code, out)
    assert got["ok"] is case.endswith("inside") and got["failed"] == failed, got


@pytest.mark.parametrize("design", ["gcd", "counter8"])
@pytest.mark.parametrize("where", ["past", "inside"], ids=["testbench_count-low-past", "testbench_count-low-inside"])
def test_gate_level_simulation_prints_every_check_of_its_testbench(where, design):
    """Each block's testbench prints a known number of CHECK lines (block.GLS_CHECKS): a run that
    printed one fewer, all PASS and GLS PASS, fails; all of them passes."""
    assert block.GLS_CHECKS == {"gcd": 24, "counter8": 35}
    n = block.GLS_CHECKS[design] - (where == "past")
    got = block.gls_verdict(0, _gls_out(*["PASS"] * n), block.GLS_CHECKS[design])
    assert got["ok"] is (where == "inside") and got["checks"] == n, got


def _scan_netlist(path, enables):
    """Three drvhv_sdfrtp_1 on one chain (si -> f0 -> f1 -> f2), f<i> on scan-enable net enables[i]."""
    flops = "".join(f"  drvhv_sdfrtp_1 f{i} (.CLK(clk), .D(d{i}), .SCD({'si' if i == 0 else f'q{i - 1}'}), "
                    f".SCE({se}), .RESET_B(rb), .Q(q{i}));\n" for i, se in enumerate(enables))
    path.write_text(f"module top (clk, si, se, se2, rb);\n{flops}endmodule\n")
    return path


@pytest.mark.parametrize("case", ["past", "inside", "one_bad"], ids=[f"enable_nets-exact-{c}" for c in
                                                                      ("past", "inside", "one_bad")])
def test_scan_flops_on_one_enable_net(case, tmp_path):
    """Every scan flop of a block on one scan-enable net: one net passes; a second net (each flop
    on its own, or one flop among three moved to it) is a problem naming both nets."""
    enables = {"past": ["se", "se2", "se2"], "inside": ["se", "se", "se"], "one_bad": ["se", "se2", "se"]}[case]
    sc = block.scan_chains(_scan_netlist(tmp_path / "n.v", enables))
    assert sc["chains"] == [["f0", "f1", "f2"]], sc
    if case == "inside":
        assert sc["problems"] == [], sc
    else:
        assert sc["problems"] == ["scan flops on 2 scan-enable nets: ['se', 'se2']"], sc


# ---- DRC: one marker in one deck ----------------------------------------------------------

@pytest.fixture(scope="module")
def drc_cases(tmp_path_factory):
    """Each deck on four small layouts (the real tap cell alone, and three copies each damaged for
    one deck only): {layout: {deck: row}}. Magic: an n-diff 20 um from the p-tap (LU.2, a
    latch-up rule only Magic codes); mr: a floating met2 (its floating_met check); lydrc: the
    nwell 0.01 um inside hvdifftap.20 of the p-tap (the hv rule only the FEOL lydrc codes)."""
    d = tmp_path_factory.mktemp("drc")

    def on_tap(name, shapes):
        ly = db.Layout()
        ly.read(str(TAP_GDS))
        top = ly.create_cell(name)
        top.insert(db.DCellInstArray(ly.cell(taps.TAP_CELL).cell_index(), db.DTrans()))
        for layer, box in shapes:
            _put(ly, top, layer, box)
        return _write(ly, d / f"{name}.gds")
    layouts = {"clean": on_tap("drc_clean", []),
               "magic": on_tap("drc_magic_lu", [("diff", (20.0, 0.355, 20.6, 0.805)), ("nsdm", (19.8, 0.2, 20.8, 0.96)),
                                                ("hvi", (1.44, 0.0, 21.5, 3.0))]),
               "mr": on_tap("drc_mr_floating_met2", [("met2", (0.2, 2.0, 1.2, 3.0))]),
               "lydrc": damage.cut_nwell_to_ptap_spacing(TAP_GDS, taps.TAP_CELL, d / "drc_lydrc_nwell.gds")}
    rows = drc.run_all([str(p) for p in layouts.values()], jobs=2)
    out = {}
    for key, path in layouts.items():
        out[key] = {r["check"]: r for r in rows if r["layout"] == path.stem}
    return out


@pytest.mark.parametrize("deck, case", [(k, c) for k in drc.CHECKS for c in ("past", "inside", "one_bad")],
                         ids=[f"{k}-exact-{c}" for k in drc.CHECKS for c in ("past", "inside", "one_bad")])
def test_drc_deck_count_at_its_limit(deck, case, drc_cases):
    """Our DRC pass mark is 0 markers in every deck. Inside: the tap cell, 0 in `deck`. Past: the
    copy damaged for `deck` holds exactly one marker there and fails. One bad: that copy and the
    clean cell through all three decks: only (the copy, `deck`) is named."""
    assert drc.CHECKS == ("magic", "mr", "lydrc")
    clean, bad = drc_cases["clean"], drc_cases[deck]
    if case == "inside":
        assert clean[deck]["count"] == 0 and not drc.failures([clean[deck]], checks=(deck,))
    elif case == "past":
        assert bad[deck]["count"] == 1, bad[deck]
        assert len(drc.failures([bad[deck]], checks=(deck,))) == 1
    else:
        rows = list(clean.values()) + list(bad.values())
        got = drc.failures(rows)
        assert len(got) == 1 and got[0].startswith(f"{bad[deck]['layout']}/{deck}: 1 markers"), got


@pytest.mark.parametrize("damage", ["count_none", "count_negative", "deck_missing", "no_rows"])
def test_drc_verdict_refuses_what_it_cannot_judge(damage):
    rows = [{"layout": "x", "check": c, "count": 0, "detail": []} for c in drc.CHECKS]
    assert drc.failures(rows) == []
    if damage == "count_none":
        rows[0]["count"] = None
    elif damage == "count_negative":
        rows[1]["count"] = -1
    elif damage == "deck_missing":
        rows = rows[:2]
    else:
        rows = []
    with pytest.raises(DriverowsError):
        drc.failures(rows)


# ---- margin checker -----------------------------------------------------------------------

def _m_width(v, ox):
    return [("met1", (ox, 0.0, ox + v, 2.0))]


def _m_space(v, ox):
    return [("met1", (ox, 0.0, ox + 0.5, 2.0)), ("met1", (ox + 0.5 + v, 0.0, ox + 1.0 + v, 2.0))]


def _m_sep(v, ox):          # nwell to an n-diff (diff + nsdm) beside it
    return [("nwell", (ox, 0.0, ox + 2.0, 2.0)), ("diff", (ox + 2.0 + v, 0.5, ox + 3.0 + v, 1.5)),
            ("nsdm", (ox + 2.0 + v - 0.3, 0.2, ox + 3.3 + v, 1.8))]


def _m_enc(v, ox):          # nsdm over a diffusion, `v` on its left side
    return [("diff", (ox, 0.0, ox + 1.0, 1.0)), ("nsdm", (ox - v, -0.3, ox + 1.3, 1.3))]


def _two_mcons(ox):
    return [("li1", (ox - 0.2, -0.2, ox + 0.84, 0.37)), ("mcon", (ox, 0.0, ox + 0.17, 0.17)),
            ("mcon", (ox + 0.47, 0.0, ox + 0.64, 0.17))]


def _m_cut(v, ox):          # met1 over two mcons, `v` beyond the left one's left side
    return _two_mcons(ox) + [("met1", (ox - v, -0.1, ox + 0.74, 0.27))]


def _m_cutpair(v, ox):      # met1 0.055 above and below (m1.4's 0.05 met, under m1.5's deck minimum for the
    # pair), `v` left of the left mcon: the pair of sides left-right decides m1.5
    return _two_mcons(ox) + [("met1", (ox - v, -0.055, ox + 0.84, 0.225))]


def _m_gatew(v, ox):        # a gate `v` wide, poly 0.5 long, S/D 0.53 either side
    return [("diff", (ox, 0.0, ox + 1.56, v)), ("poly", (ox + 0.53, -0.3, ox + 1.03, v + 0.3))]


MARGIN = {"width": ("m1.1", _m_width), "space": ("m1.2", _m_space), "sep": ("hvdifftap.18", _m_sep),
          "enc": ("nsd.5a", _m_enc), "cut": ("m1.4", _m_cut), "cutpair": ("m1.5", _m_cutpair),
          "gatew": ("difftap.2", _m_gatew)}
MARGIN_CASES = [(k, c) for k in MARGIN for c in ("past", "inside", "one_bad", "deck_at", "deck_below")]


def margin_gds(path, shapes):
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("m")
    for layer, box in shapes:
        _put(ly, top, layer, box)
    return _write(ly, path)


@pytest.mark.parametrize("kind, case", MARGIN_CASES, ids=[f"{k}-low-{c}" for k, c in MARGIN_CASES])
def test_margin_list_at_the_relaxed_value(kind, case, tmp_path):
    """List (a) holds what is drawn below the relaxed value (at or above the deck minimum). Damage:
    one shape of the check kind one grid step (0.005 um) under the relaxed value is listed
    alone; at the relaxed value nothing is listed. One bad: three copies, one a step under: that
    one alone is listed, at its place. At the deck minimum it is listed; one step under the deck
    minimum it is DRC's business (counted below deck, not listed)."""
    assert margin.RULE_CHECKS[MARGIN[kind][0]][0] == kind
    rule, draw = MARGIN[kind]
    row = load_deck_rows()[rule]
    relaxed, deck = row["relaxed"], row["deck_min"]
    value = {"past": relaxed - GRID, "inside": relaxed, "one_bad": relaxed - GRID, "deck_at": deck,
             "deck_below": deck - GRID}[case]
    shapes = draw(value, 0.0)
    if case == "one_bad":
        shapes = draw(relaxed, -5.0) + draw(value, 0.0) + draw(relaxed, 5.0)
    res = margin.check_gds(margin_gds(tmp_path / "m.gds", shapes), "m")
    assert not res["b"], res["b"]
    if case in ("inside", "deck_below"):
        assert res["a"] == [], res["a"]
        assert res["below_deck"] == (0 if case == "inside" else 2 if kind == "gatew" else 1), res
        return
    # one item; a gate narrower than the rule is listed at both its S/D edges
    assert [a[0] for a in res["a"]] == [rule] * (2 if kind == "gatew" else 1) and res["below_deck"] == 0, res
    for item in res["a"]:
        if item[1] is not None:                 # cut checks list no value
            assert item[1] == pytest.approx(value, abs=1e-6), res["a"]
        x = float(item[4].strip("()").split(",")[0])
        assert -1.0 <= x <= 4.0, res["a"]       # the middle copy, not the ones at -5 / +5


def _connection(kind, ox, cuts):
    """A diff/tap-li1 (tap under li1) or li1-met1 connection at ox held by `cuts` cuts."""
    lower, upper, cut = ("tap", "li1", "licon1") if kind == "diff_tap_li1" else ("li1", "met1", "mcon")
    shapes = [(lower, (ox, 0.0, ox + 1.0, 1.0)), (upper, (ox, 0.0, ox + 1.0, 1.0))]
    return shapes + [(cut, (ox + x, 0.4, ox + x + 0.17, 0.57)) for x in (0.2, 0.63)[:cuts]]


@pytest.mark.parametrize("kind, case", [(k, c) for k in ("diff_tap_li1", "li1_met1") for c in ("past", "inside", "one_bad")],
                         ids=[f"{k}-exact-{c}" for k in ("diff_tap_li1", "li1_met1") for c in ("past", "inside", "one_bad")])
def test_single_cut_connection_is_listed(kind, case, tmp_path):
    """List (b): a connection held by one cut is listed (the smallest damage: one of its two cuts
    gone); two cuts pass. One bad: three connections, the middle one on a single cut: it alone."""
    label = {"diff_tap_li1": "diff/tap-li1", "li1_met1": "li1-met1"}[kind]
    shapes = {"past": _connection(kind, 0.0, 1), "inside": _connection(kind, 0.0, 2),
              "one_bad": _connection(kind, -5.0, 2) + _connection(kind, 0.0, 1) + _connection(kind, 5.0, 2)}[case]
    res = margin.check_gds(margin_gds(tmp_path / "c.gds", shapes), "m")
    assert not res["a"], res["a"]
    if case == "inside":
        assert res["b"] == []
    else:
        assert [b[0] for b in res["b"]] == [label], res["b"]
        assert 0.0 <= float(res["b"][0][1].strip("()").split(",")[0]) <= 1.0, res["b"]


# ---- LVS verdict and the XOR against the kit ------------------------------------------------

MATCH_TEXT = "Subcircuit pins:\n...\nCircuits match uniquely.\n"
LVS_CASES = {
    "match-exact-inside": (MATCH_TEXT, False, True),
    "match-exact-past": (MATCH_TEXT + "Property errors were found.\n", False, False),
    "top-exact-inside": (MATCH_TEXT, True, True),
    "top-exact-past": (MATCH_TEXT + "Netlists do not match.\n", True, False),
    "match-exact-no_match": ("Netlists do not match.\n", False, False),
}


@pytest.mark.parametrize("case", sorted(LVS_CASES))
def test_netgen_verdict(case):
    """A match needs netgen's unique match and no property error (the smallest difference: one
    property error); a block also no 'Netlists do not match' (a subcircuit matched, the top not).
    No report at all is an error."""
    text, whole, ok = LVS_CASES[case]
    assert lvs.netgen_match(text, whole_netlist=whole) is ok
    with pytest.raises(DriverowsError):
        lvs.netgen_match("")


def _xor_cell(shift):
    """Aligned regions (nm) of a small cell: diff, poly, met1 boxes; shift {layer: nm} moves that
    layer's right edge."""
    boxes = {"diff": (0, 0, 1000, 600), "poly": (400, -200, 550, 800), "met1": (0, 900, 1440, 1380)}
    regs = {k: db.Region(db.Box(x0, y0, x1 + shift.get(k, 0), y1)) for k, (x0, y0, x1, y1) in boxes.items()}
    return xor_kit._aligned(regs, "R0")


XOR_CASES = {"past": {}, "inside": {k: 5 for k in xor_kit.LAYERS},
             "one_bad": {"poly": 5, "met1": 5}}


@pytest.mark.parametrize("case", sorted(XOR_CASES), ids=[f"copy-exact-{c}" for c in sorted(XOR_CASES)])
def test_xor_copy_at_one_grid_step(case):
    """A kit cell is a copy when one compared layer XORs to nothing. Past: the same cell (every
    layer a copy, the check fails). Inside: each layer's edge moved one grid step (5 nm): no copy.
    One bad: only diff left equal: the copy names diff alone."""
    ours = _xor_cell({})
    kit = {o: _xor_cell(XOR_CASES[case]) for o in ("R0",)}
    best, copies = xor_kit.compare(ours, kit)
    want = {"past": [("R0", k) for k in xor_kit.LAYERS], "inside": [], "one_bad": [("R0", "diff")]}[case]
    assert copies == want, copies
    if case == "inside":
        assert all(best[k] > 0 for k in xor_kit.LAYERS), best


# ---- kit comparison targets -----------------------------------------------------------------

KIT_TARGETS = {"area": 1.85, "energy": 1.25, "delay10": 1.0, "delay50": 1.0, "clkq10": 1.0, "clkq50": 1.0,
               "setup_hold": 1.2, "clock_cap": 1.5}
TINY = 1e-6


@pytest.mark.parametrize("figure, case", [(f, c) for f in KIT_TARGETS for c in ("past", "inside")],
                         ids=[f"{f}-high-{c}" for f in KIT_TARGETS for c in ("past", "inside")])
def test_kit_compare_target_at_its_limit(figure, case):
    """Ours / hvl at the target + 1e-6 misses it; at the target - 1e-6 meets it (at the target
    itself too: 'at most')."""
    assert {**dict(kc.TARGETS), **dict(kc.FLOP_TARGETS)} == KIT_TARGETS
    t = KIT_TARGETS[figure]
    assert kc.target_met(figure, t + (TINY if case == "past" else -TINY)) is (case == "inside")
    assert kc.target_met(figure, t) is True
    for bad in (float("nan"), None, float("inf")):
        with pytest.raises(ValueError):
            kc.target_met(figure, bad)


@pytest.mark.parametrize("case", ["past", "inside", "one_bad"], ids=[f"cell_area-high-{c}" for c in
                                                                      ("past", "inside", "one_bad")])
def test_kit_compare_cell_area_ratio_at_its_limit(case):
    """No cell's area ratio above AREA_RATIO_MAX (2.4): 2.4 + 1e-6 is listed, 2.4 is not; among
    cells at and under it, the one above is named alone."""
    assert kc.AREA_RATIO_MAX == 2.4
    lim = kc.AREA_RATIO_MAX
    ratios = {"past": {"inv_1": lim + TINY}, "inside": {"inv_1": lim, "inv_2": lim - TINY},
              "one_bad": {"inv_1": 1.5, "nand2_1": lim + TINY, "buf_2": lim}}[case]
    assert kc.cells_above(ratios) == {"past": ["inv_1"], "inside": [], "one_bad": ["nand2_1"]}[case]
    with pytest.raises(ValueError):
        kc.cells_above({"inv_1": math.nan})
