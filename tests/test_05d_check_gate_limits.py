"""The per-cell electrical and view checks held at their limits, without a simulation: each
verdict on synthetic numbers (or a copy of a committed LEF against the built layout) just past its
limit (the check fails) and just inside it (it passes), on every side the limit has, and for a
check over several items (vectors, corners, devices, disabled states, LVPWR steps, cells, pins,
layers) one item past its limit among items that all pass: the check fails and names that one.

The limits are read from the product (the checks' constants, the cell spec YAML rows): the cases
move the measured value, so a changed limit fails here, and each limit is also asserted to be the
value our specification states.

- checks/function.py: the output swing (level), a three-state output disabled (hiz_verdict,
  hiz_problems), the supply range (check_supplies), the cells' `swing` rows (swing_row_problems);
- checks/static.py: tie levels (tie_ok), decap capacitance and leakage (decap_problems);
- checks/oxide.py: terminal voltages against each device class's rating (violations, write_report);
- checks/lef_layout.py: SIZE against prBoundary, pins on their labelled shapes, OBS per layer;
- driverows/characterise/sequential.py: a search point's verdict (_passes), Q held through the
  clock-energy benches (clock_q_held), outputs settled inside their energy windows (late_points),
  a search deck's printed points against the replay (printed_agrees);
- driverows/characterise/shifter.py: a level shifter switching at an LVPWR step (switches,
  lowest_passing)."""
import math
import re
from pathlib import Path

import pytest
import yaml

from checks import function, lef_layout, oxide, static
from driverows import DESIGN_DIR, DriverowsError, registry
from driverows.build import cell_gds
from driverows.characterise import sequential, shifter
from driverows.rules import GRID_NM

MV = 0.002        # V: the step past / inside a fraction-of-supply limit (2.968 / 2.972 V at 3.3 V)
REL = 1e-3        # the relative step past / inside a limit that is not a voltage threshold


def spec(cell):
    return yaml.safe_load((DESIGN_DIR / f"{cell}.yaml").read_text())["spec"]


# ---- checks/function.py: the output swing ----
def test_swing_limits_are_our_specification():
    assert function.SWING_HI == 0.9 and function.SWING_LO == 0.1
    assert function.VDD == 3.3 and function.LVPWR == 1.8
    # the disabled three-state current: the three-state cells' leakage row (1 nA)
    assert function.HIZ_LEAK_A == 1e-9
    tri = [c for c in registry.cell_names() if registry.load(c).CELL.get("three_state")]
    assert tri and all(spec(c)["leakage_3v3_na"]["max"] * 1e-9 == function.HIZ_LEAK_A for c in tri)


def _swing_cases():
    out = []
    for domain in ("vpwr", "lvpwr"):
        for bit, side in ((1, "low"), (0, "high")):
            for where in ("past", "inside"):
                out.append(pytest.param(domain, bit, where, id=f"{'one' if bit else 'zero'}_{domain}-{side}-{where}"))
    return out


def _supply(domain):
    return function.VDD if domain == "vpwr" else function.LVPWR


def _swing_value(domain, bit, where):
    """Just past (the level is no longer that bit) or just inside the bit's swing limit."""
    v_out = _supply(domain)
    if bit:
        return function.SWING_HI * v_out + (-MV if where == "past" else MV)
    return function.SWING_LO * v_out + (MV if where == "past" else -MV)


@pytest.mark.parametrize("domain, bit, where", _swing_cases())
def test_swing_level_at_its_limit(domain, bit, where):
    """An output just below 90 % (a 1) or just above 10 % (a 0) of its supply reads as neither,
    so it matches no model value; just inside it reads as the bit. At 3.3 V: 2.968 / 2.972 V and
    0.332 / 0.328 V; at a level shifter's 1.8 V domain: 1.618 / 1.622 V and 0.182 / 0.178 V."""
    v = _swing_value(domain, bit, where)
    if domain == "vpwr":
        assert round(v, 3) == {(1, "past"): 2.968, (1, "inside"): 2.972,
                               (0, "past"): 0.332, (0, "inside"): 0.328}[(bit, where)]
    got = function.level(v, _supply(domain))
    assert got == (None if where == "past" else bit), (v, got)


@pytest.mark.parametrize("v, v_out", [(None, 3.3), (float("nan"), 3.3), ("x", 3.3), (3.3, None),
                                      (3.3, float("nan")), (3.3, 0.0)])
def test_swing_level_refuses_what_it_cannot_judge(v, v_out):
    with pytest.raises(DriverowsError):
        function.level(v, v_out)


SWING_CELL = {"vpwr": "drvhv_nand2_1", "lvpwr": "drvhv_lsdn_1"}     # lsdn_1: X on LVPWR


def _run_check(monkeypatch, tmp_path, cell, plant):
    """function._check on `cell` at tt and ss with the simulation replaced: every output at the
    rail the Verilog model asks for (its own supply), except plant(corner, k, output, expect)
    when it gives a voltage. Returns (result, the model's outputs per vector)."""
    monkeypatch.setattr(function, "WORK", tmp_path)
    meta = registry.load(cell).CELL
    _, v_out = function.levels(meta)
    net = tmp_path / f"{cell}.spice"
    net.write_text(f".subckt {cell} {' '.join([*meta['inputs'], *meta['outputs'], 'VGND', 'VNB', 'VPB', 'VPWR'])}\n"
                   ".ends\n")
    seen = {}
    real = function.verilog_expect

    def expect(*a):
        seen["e"] = real(*a)
        return seen["e"]

    def run_corner(cell_, netlist, ports, inputs, outputs, vecs, corner, workdir, v_in=None, full_models=False):
        got = []
        for k, e in enumerate(seen["e"]):
            row = {}
            for o in outputs:
                planted = plant(corner, k, o, e[o])
                row[o] = planted if planted is not None else v_out * (e[o] or 0)
            got.append(row)
        return got, {}
    monkeypatch.setattr(function, "verilog_expect", expect)
    monkeypatch.setattr(function, "run_corner", run_corner)
    res = function._check(cell, meta, ("tt", "ss"), str(net), None, 0.0, None)
    return res, seen["e"]


def _one_bad_cases():
    return [pytest.param(domain, bit, id=f"{'one' if bit else 'zero'}_{domain}-{side}-one_bad")
            for domain in ("vpwr", "lvpwr") for bit, side in ((1, "low"), (0, "high"))]


@pytest.mark.parametrize("domain, bit", _one_bad_cases())
def test_swing_one_bad_vector(domain, bit, monkeypatch, tmp_path):
    """Every vector of every corner at its rail but one output of one vector at ss just past the
    swing limit: the check fails at ss only, naming that vector only; with that output just
    inside instead, it passes."""
    cell = SWING_CELL[domain]
    res, expect = _run_check(monkeypatch, tmp_path, cell, lambda *a: None)
    assert res["ok"], res
    k_bad = max(k for k, e in enumerate(expect) if bit in e.values())
    o_bad = next(o for o, b in expect[k_bad].items() if b == bit)
    for where in ("past", "inside"):
        v = _swing_value(domain, bit, where)
        res, _ = _run_check(monkeypatch, tmp_path, cell,
                            lambda corner, k, o, e: v if (corner, k, o) == ("ss", k_bad, o_bad) else None)
        if where == "inside":
            assert res["ok"], res
            continue
        assert not res["ok"] and res["corners"]["tt"]["ok"], res
        mism = res["corners"]["ss"]["mismatches"]
        assert len(mism) == 1 and f"{o_bad} = {v:.3f} V, model says {bit}" in mism[0], mism


# ---- checks/function.py: a three-state output disabled ----
def _hiz_cases():
    out = []
    for ext in (0, 1):
        for side in ("low", "high"):
            for where in ("past", "inside"):
                out.append(pytest.param(f"driven{ext}", side, where, id=f"driven{ext}-{side}-{where}"))
    for kind in ("current_drawn", "current_returned"):
        for where in ("past", "inside"):
            out.append(pytest.param(kind, "high", where, id=f"{kind}-high-{where}"))
    return out


def _hiz_state(kind, side, where, vdd):
    """(z, i, ext) of one disabled state placed just past / inside its limit for `kind`, the
    other term well inside its own."""
    if kind.startswith("driven"):
        ext = int(kind[-1])
        step = function.SWING_LO * vdd + (MV if where == "past" else -MV)
        return vdd * ext + (step if side == "high" else -step), 0.0, ext
    i = function.HIZ_LEAK_A * (1 + REL if where == "past" else 1 - REL)
    return 0.0, -i if kind == "current_drawn" else i, 0


@pytest.mark.parametrize("kind, side, where", _hiz_cases())
def test_hiz_verdict_at_its_limit(kind, side, where):
    """A disabled output pulled above or below the level its driver holds by just more than 10 %
    of VPWR fails, by just less passes; a VPWR current (either sign) just over HIZ_LEAK_A fails,
    just under passes. Only the term moved is failed."""
    vdd = function.VDD
    z, i, ext = _hiz_state(kind, side, where, vdd)
    follows, within = function.hiz_verdict(z, i, ext, vdd)
    if kind.startswith("driven"):
        assert within and follows == (where == "inside"), (z, follows)
    else:
        assert follows and within == (where == "inside"), (i, within)


@pytest.mark.parametrize("kind, side", [(c.values[0], c.values[1]) for c in _hiz_cases()
                                        if c.values[2] == "past"],
                         ids=[c.id.replace("-past", "-one_bad") for c in _hiz_cases() if c.values[2] == "past"])
def test_hiz_one_bad_state(kind, side, monkeypatch, tmp_path):
    """hiz_check on einvp_1 with ngspice's printout replaced: four disabled states (data 0/1 x
    driven 0/1) all just inside on `side` of `kind`'s limit, and the state with data 1 driven the
    way `kind` names (a current: driven to 1) just past: the check fails with one problem, naming
    that state and that term; all just inside, it passes. Its worst current is the largest."""
    from driverows import tools
    cell = "drvhv_einvp_1"
    meta = registry.load(cell).CELL
    vdd = function.VDD
    phases = [(d, ext) for d in (0, 1) for ext in (0, 1)]
    driven = kind.startswith("driven")

    def state(ext, where):       # (z, i) of a state driven to ext
        if driven:
            return _hiz_state(f"driven{ext}", side, where, vdd)[0], 0.0
        return vdd * ext, _hiz_state(kind, side, where, vdd)[1]
    ext_bad = int(kind[-1]) if driven else 1
    k_bad = phases.index((1, ext_bad))
    monkeypatch.setattr(function, "deck_line", lambda *a, **k: "* models")
    net = tmp_path / f"{cell}.spice"
    net.write_text(f".subckt {cell} A TE Z VGND VNB VPB VPWR\n.ends\n")
    for bad in (False, True):
        vals = {k: state(ext, "past" if bad and k == k_bad else "inside") for k, (_, ext) in enumerate(phases)}
        out = "".join(f"z_{k} = {z!r}\ni_{k} = {i!r}\n" for k, (z, i) in vals.items())
        monkeypatch.setattr(tools, "ngspice", lambda deck, cwd, timeout=None: (0, out))
        ok, problems, worst = function.hiz_check(cell, meta, net, function.subckt_ports(net, cell), "tt", tmp_path)
        assert worst == max(abs(i) for _, i in vals.values())
        if not bad:
            assert ok and problems == [], problems
            continue
        assert not ok and len(problems) == 1, problems
        assert problems[0].startswith(f"disabled, data 1, driven to {ext_bad}:"), problems
        assert ("VPWR current" in problems[0]) != driven, problems


@pytest.mark.parametrize("vals", [{"z_0": None, "i_0": 0.0}, {"z_0": 0.0, "i_0": float("nan")}, {"z_0": 0.0}])
def test_hiz_refuses_what_it_cannot_judge(vals):
    with pytest.raises((DriverowsError, KeyError)):
        function.hiz_problems(vals, [(0, 0)], "Z", function.VDD)


# ---- checks/function.py: the supplies a run may ask for ----
def _supply_cases():
    return [pytest.param(which, side, where, id=f"{which}-{side}-{where}")
            for which in ("vpwr", "lvpwr") for side in ("low", "high") for where in ("past", "inside")]


@pytest.mark.parametrize("which, side, where", _supply_cases())
def test_supply_range_at_its_limit(which, side, where):
    """VPWR up to the g5v0d10v5 rating (5.5 V), LVPWR up to the 01v8 rating (1.98 V), each above
    0 V: 1 mV over the rating (or 0 V) is refused, 1 mV inside accepted."""
    assert oxide.RATING == {"g5v0d10v5": 5.5, "01v8": 1.98}
    top = oxide.RATING["g5v0d10v5" if which == "vpwr" else "01v8"]
    v = (top + 0.001 if where == "past" else top - 0.001) if side == "high" else (0.0 if where == "past" else 0.001)
    args = (v, 1.8) if which == "vpwr" else (3.3, v)
    if where == "past":
        with pytest.raises(DriverowsError, match="--vdd" if which == "vpwr" else "--lvpwr"):
            function.check_supplies(*args)
    else:
        function.check_supplies(*args)


# ---- checks/function.py: every logic cell's swing row is the check's ----
def _all_specs():
    return {c: spec(c) for c in function.logic_cells()}


def _swing_row_cases():
    return [pytest.param(term, where, id=f"{term}-exact-{where}")
            for term in ("high_min_frac", "low_max_frac") for where in ("inside", "past", "one_bad")]


@pytest.mark.parametrize("term, where", _swing_row_cases())
def test_swing_rows_are_the_checks_constants(term, where):
    """The committed rows all equal SWING_HI / SWING_LO (inside); one cell's row with `term`
    moved by 0.001 in a copy of the specs fails alone (past), and among every other cell's
    committed row it is the one cell named (one_bad)."""
    specs = _all_specs()
    cells = sorted(specs)
    assert len(cells) == len(function.logic_cells()) > 1
    if where == "inside":
        assert function.swing_row_problems(specs, cells) == []
        return
    bad = "drvhv_lsup_1"
    damaged = {**specs[bad], "swing": {**specs[bad]["swing"], term: specs[bad]["swing"][term] + 0.001}}
    if where == "past":
        probs = function.swing_row_problems({bad: damaged}, [bad])
    else:
        probs = function.swing_row_problems({**specs, bad: damaged}, cells)
    assert len(probs) == 1 and probs[0].startswith(f"{bad}:"), probs
    assert specs[bad]["swing"][term] == {"high_min_frac": 0.9, "low_max_frac": 0.1}[term]   # the copy, not the file


# ---- checks/static.py: tie levels and decaps ----
def test_static_spec_rows_are_our_specification():
    for cell in ("drvhv_tiehi", "drvhv_tielo"):
        assert spec(cell)["dc_level"] == {"load_ua": 10, "level_frac": 0.9}
    assert spec("drvhv_decap_4")["capacitance_ff"] == {"min": 12}
    assert spec("drvhv_decap_8")["capacitance_ff"] == {"min": 24}
    assert spec("drvhv_decap_4")["leakage_na"] == spec("drvhv_decap_8")["leakage_na"] == {"max": 10}


TIES = {"tiehi": ("drvhv_tiehi", "1", "low"), "tielo": ("drvhv_tielo", "0", "high")}


def _tie_level(name, where):
    cell, fn, _ = TIES[name]
    frac = spec(cell)["dc_level"]["level_frac"]
    limit = frac * static.VDD if fn == "1" else (1 - frac) * static.VDD
    step = MV if where == "inside" else -MV
    return limit + step if fn == "1" else limit - step


def _tie_cases(suffixes=("past", "inside")):
    return [pytest.param(n, w, id=f"{n}-{TIES[n][2]}-{w}") for n in TIES for w in suffixes]


@pytest.mark.parametrize("name, where", _tie_cases())
def test_tie_level_at_its_limit(name, where):
    """With the committed dc_level row: HI just below level_frac x VDD (2.968 V) fails, just
    above passes; LO just above (1 - level_frac) x VDD (0.332 V) fails, just below passes."""
    cell, fn, _ = TIES[name]
    v = _tie_level(name, where)
    assert static.tie_ok(fn, v, spec(cell)["dc_level"]["level_frac"]) == (where == "inside"), v


DECAPS = {"decap4": "drvhv_decap_4", "decap8": "drvhv_decap_8"}


def _decap_values(name, term, side, where):
    """(capacitance fF, leakage nA) with `term` placed just past / inside its row, the other
    term well inside."""
    s = spec(DECAPS[name])
    c_ok, leak_ok = s["capacitance_ff"]["min"] * 2, 0.0
    if term == "capacitance":
        return s["capacitance_ff"]["min"] * (1 - REL if where == "past" else 1 + REL), leak_ok
    leak = s["leakage_na"]["max"] * (1 + REL if where == "past" else 1 - REL)
    return c_ok, leak if side == "high" else -leak


def _decap_cases(suffixes=("past", "inside")):
    out = []
    for name in DECAPS:
        for term, sides in (("capacitance", ("low",)), ("leakage", ("low", "high"))):
            for side in sides:
                for w in suffixes:
                    out.append(pytest.param(name, term, side, w, id=f"{name}_{term}-{side}-{w}"))
    return out


@pytest.mark.parametrize("name, term, side, where", _decap_cases())
def test_decap_at_its_limit(name, term, side, where):
    """With the committed rows: capacitance 0.1 % under capacitance_ff min fails, 0.1 % over
    passes; leakage 0.1 % beyond leakage_na max fails in either sign, 0.1 % inside passes. The
    problem names the term moved."""
    c_ff, leak = _decap_values(name, term, side, where)
    probs = static.decap_problems(c_ff, leak, spec(DECAPS[name]))
    if where == "inside":
        assert probs == [], probs
    else:
        assert len(probs) == 1 and probs[0].startswith(term), probs


@pytest.mark.parametrize("args", [("1", None, 0.9), ("1", float("nan"), 0.9), ("x", 3.3, 0.9), ("1", 3.3, None)])
def test_tie_refuses_what_it_cannot_judge(args):
    with pytest.raises(DriverowsError):
        static.tie_ok(*args)


@pytest.mark.parametrize("c_ff, leak, rows", [(None, 0.0, None), (30.0, float("nan"), None), (30.0, 0.0, "no_max")])
def test_decap_refuses_what_it_cannot_judge(c_ff, leak, rows):
    s = spec("drvhv_decap_4")
    if rows == "no_max":
        s = {**s, "leakage_na": {}}
    with pytest.raises((DriverowsError, KeyError)):
        static.decap_problems(c_ff, leak, s)


STATIC_CORNERS = ("tt", "ss", "ff")


def _static_run(monkeypatch, tmp_path, cell, value_at):
    """static.check_cell over STATIC_CORNERS with extraction and ngspice replaced: value_at(corner)
    gives the tie level (V) or the decap's (fF, nA)."""
    monkeypatch.setattr(static, "WORK", tmp_path)
    monkeypatch.setattr(static, "deck_line", lambda *a, **k: "* models")
    net = tmp_path / f"{cell}.sim.spice"
    meta = registry.load(cell).CELL
    net.write_text(f".subckt {cell} {' '.join([*meta['outputs'], 'VGND', 'VNB', 'VPB', 'VPWR'])}\n.ends\n")
    monkeypatch.setattr(static, "sim_netlist", lambda *a: net)

    def ngspice(text, workdir, name):
        corner = re.match(r"(?:dc|ac)_(\w+)\.spi", name).group(1)
        got = value_at(corner)
        if meta["outputs"]:
            (o,) = meta["outputs"]
            return {f"v({o.lower()})": got}, ""
        c_ff, leak_na = got
        return {"ci": c_ff * 1e-15 * 2 * math.pi * static.FREQ_HZ, "ileak": leak_na * 1e-9}, ""
    monkeypatch.setattr(static, "_ngspice", ngspice)
    return static.check_cell(cell, STATIC_CORNERS, gds=tmp_path / "unused.gds", tag=f"gate_{cell}")


@pytest.mark.parametrize("name, where", _tie_cases(("one_bad",)))
def test_tie_one_bad_corner(name, where, monkeypatch, tmp_path):
    """Every corner just inside the tie's level but ss just past: the cell fails at ss only."""
    cell = TIES[name][0]
    res = _static_run(monkeypatch, tmp_path, cell,
                      lambda c: _tie_level(name, "past" if c == "ss" else "inside"))
    assert not res["ok"] and [c for c, r in res["corners"].items() if not r["ok"]] == ["ss"], res
    res = _static_run(monkeypatch, tmp_path, cell, lambda c: _tie_level(name, "inside"))
    assert res["ok"], res


@pytest.mark.parametrize("name, term, side, where", _decap_cases(("one_bad",)))
def test_decap_one_bad_corner(name, term, side, where, monkeypatch, tmp_path):
    """Every corner just inside the decap's rows but ss with `term` just past: fails at ss only."""
    cell = DECAPS[name]
    res = _static_run(monkeypatch, tmp_path, cell,
                      lambda c: _decap_values(name, term, side, "past" if c == "ss" else "inside"))
    assert not res["ok"] and [c for c, r in res["corners"].items() if not r["ok"]] == ["ss"], res
    res = _static_run(monkeypatch, tmp_path, cell, lambda c: _decap_values(name, term, side, "inside"))
    assert res["ok"], res


# ---- checks/oxide.py: terminal voltages against each device class's rating ----
MODELS = {"g5v0d10v5": ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"),
          "01v8": ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt")}
PAIRS = ("gs", "gd", "ds")


def _oxide_cases(suffixes):
    return [pytest.param(cls, pair, w, id=f"{cls}_{pair}-high-{w}") for cls in MODELS for pair in PAIRS
            for w in suffixes]


def _stressed(n_each, bad=None):
    """n_each devices of every model, every term 1 mV under its rating; bad (device, pair) 1 mV over."""
    out = {}
    for cls, models in MODELS.items():
        for model in models:
            for k in range(n_each):
                dev = f"X{model.split('__')[1]}_{k}"
                out[dev] = {"model": model, **{p: oxide.RATING[cls] - 0.001 for p in PAIRS}}
    if bad:
        dev, pair = bad
        out[dev][pair] = oxide.rating(out[dev]["model"]) + 0.001
    return out


@pytest.mark.parametrize("cls, pair, where", _oxide_cases(("past", "inside")))
def test_oxide_rating_at_its_limit(cls, pair, where, tmp_path):
    """One device of the class with the term 1 mV over its rating (5.501 / 1.981 V) is listed and
    its report row says NO; 1 mV under (5.499 / 1.979 V) is not, and the row says yes."""
    assert oxide.RATING == {"g5v0d10v5": 5.5, "01v8": 1.98}
    model = MODELS[cls][0]
    v = oxide.RATING[cls] + (0.001 if where == "past" else -0.001)
    stressed = {"X1": {"model": model, **{p: 0.0 for p in PAIRS}, pair: v}}
    bad = oxide.violations(stressed, "c tt: ")
    oxide.write_report([("c", "function tt", (3.3, 1.8), stressed)], tmp_path / "oxide.md")
    row = [l for l in (tmp_path / "oxide.md").read_text().splitlines() if l.startswith("| c |")]
    if where == "past":
        assert bad == [f"c tt: X1 ({model}) |V{pair}| = {v:.3f} V > {oxide.RATING[cls]} V"], bad
        assert len(row) == 1 and row[0].endswith("| NO |"), row
    else:
        assert bad == [], bad
        assert len(row) == 1 and row[0].endswith("| yes |"), row


@pytest.mark.parametrize("cls, pair, where", _oxide_cases(("one_bad",)))
def test_oxide_one_bad_device(cls, pair, where):
    """Sixteen devices of both classes, every term 1 mV under its rating, and one device of the
    class 1 mV over on one term: exactly that device and term is listed."""
    stressed = _stressed(4)
    assert oxide.violations(stressed) == []
    dev = f"X{MODELS[cls][1].split('__')[1]}_2"
    bad = oxide.violations(_stressed(4, (dev, pair)))
    assert len(bad) == 1 and bad[0].startswith(f"{dev} (") and f"|V{pair}|" in bad[0], bad


def test_oxide_refuses_an_unknown_model_and_a_value_it_cannot_judge():
    with pytest.raises(DriverowsError):
        oxide.rating("sky130_fd_pr__nfet_03v3_nvt")
    with pytest.raises(DriverowsError):
        oxide.violations({"X1": {"model": "sky130_fd_pr__nfet_05v0_nvt", "gs": 1.0, "gd": 1.0, "ds": 1.0}})
    for v in (float("nan"), None):
        with pytest.raises(DriverowsError):
            oxide.violations({"X1": {"model": MODELS["01v8"][0], "gs": v, "gd": 0.0, "ds": 0.0}})
    with pytest.raises(KeyError):
        oxide.violations({"X1": {"model": MODELS["01v8"][0], "gs": 0.0, "gd": 0.0}})


# ---- checks/lef_layout.py: the LEF against the built layout ----
GRID_UM = GRID_NM / 1000
LEF_CELLS = ("drvhv_inv_1", "drvhv_nand2_1", "drvhv_aoi21_1")
LEF_BAD = "drvhv_nand2_1"
PIN_MOVE = ("A", -GRID_UM, 0.0)      # nand2_1's A: its RECT's left edge is its li1 shape's left edge


def _lef(cell):
    return (DESIGN_DIR / f"{cell}.lef").read_text()


def _move_size(text, axis, delta):
    def edit(m):
        w, h = float(m.group(1)), float(m.group(2))
        w, h = (w + delta, h) if axis == "width" else (w, h + delta)
        return f"SIZE {w:.4f} BY {h:.4f} ;"
    new, n = re.subn(r"SIZE\s+([-0-9.]+)\s+BY\s+([-0-9.]+)\s*;", edit, text)
    assert n == 1
    return new


def _move_pin(text, net, dx, dy):
    m = re.search(rf"^(\s*PIN {net}\n)(.*?)(^\s*END {net}$)", text, re.M | re.S)
    body, n = re.subn(r"RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ;",
                      lambda r: "RECT {:.3f} {:.3f} {:.3f} {:.3f} ;".format(
                          float(r.group(1)) + dx, float(r.group(2)) + dy, float(r.group(3)) + dx,
                          float(r.group(4)) + dy), m.group(2))
    assert n == 1
    return text[:m.start(2)] + body + text[m.end(2):]


def _drop_obs_layer(text, layer):
    """The OBS section without the LAYER `layer` and its RECTs (the other layers kept)."""
    m = re.search(r"^\s*OBS\s*\n(.*?)^\s*END\s*$", text, re.M | re.S)
    body, n = re.subn(rf"^\s*LAYER {layer} ;\n(?:\s*RECT [^\n]*\n)+", "", m.group(1), flags=re.M)
    assert n == 1
    return text[:m.start(1)] + body + text[m.end(1):]


def _lef_damage(kind, side, where, text):
    """The copy of a LEF text for a case: SIZE width/height one grid step past or 0.4 database
    unit inside (the tolerance is half a unit); the pin moved one grid step, or exact; an OBS
    layer dropped, or every layer kept."""
    if kind.startswith("size_"):
        sign = 1 if side == "high" else -1
        step = GRID_UM if where != "inside" else 0.4 * lef_layout.DBU
        return _move_size(text, kind[5:], sign * step)
    if where == "inside":
        return text
    if kind == "pin":
        return _move_pin(text, *PIN_MOVE)
    return _drop_obs_layer(text, kind[4:])


def _expected_problem(kind):
    return {"size_width": "SIZE ", "size_height": "SIZE ", "pin": f"pin {PIN_MOVE[0]}: li1 RECT",
            "obs_li1": "li1: ", "obs_met1": "met1: "}[kind]


LEF_KINDS = (("size_width", ("low", "high")), ("size_height", ("low", "high")), ("pin", ("exact",)),
             ("obs_li1", ("exact",)), ("obs_met1", ("exact",)))


def _lef_cases(suffixes):
    return [pytest.param(k, s, w, id=f"{k}-{s}-{w}") for k, sides in LEF_KINDS for s in sides for w in suffixes]


@pytest.fixture(scope="module")
def built_gds():
    missing = [c for c in LEF_CELLS if not cell_gds(c).is_file()]
    assert not missing, f"build the layouts first (`make gds`): {missing}"
    return {c: cell_gds(c) for c in LEF_CELLS}


@pytest.mark.parametrize("kind, side, where", _lef_cases(("past", "inside")))
def test_lef_against_layout_at_its_limit(kind, side, where, built_gds):
    """A copy of nand2_1's LEF: SIZE one grid step (0.005 um) wider / narrower / taller / shorter
    than the prBoundary fails, 0.4 database unit off (inside the half-unit tolerance) passes; pin
    A one grid step off its labelled li1 shape fails, exact passes; the OBS RECTs of li1 (met1)
    dropped fails naming that layer only, all kept passes."""
    text = _lef(LEF_BAD)
    assert lef_layout.check(LEF_BAD, text, built_gds[LEF_BAD]) == []
    bad = lef_layout.check(LEF_BAD, _lef_damage(kind, side, where, text), built_gds[LEF_BAD])
    if where == "inside":
        assert bad == [], bad
    else:
        assert len(bad) == 1 and bad[0].startswith(_expected_problem(kind)), bad


@pytest.mark.parametrize("kind, side, where", _lef_cases(("one_bad",)))
def test_lef_one_bad_cell(kind, side, where, built_gds):
    """Three cells' LEFs checked against their layouts, nand2_1's copy damaged as the past case
    and the others exact: nand2_1 alone fails, with the one problem of its damage."""
    got = {c: lef_layout.check(c, _lef_damage(kind, side, "past", _lef(c)) if c == LEF_BAD else _lef(c), gds)
           for c, gds in built_gds.items()}
    assert [c for c, bad in got.items() if bad] == [LEF_BAD], got
    assert len(got[LEF_BAD]) == 1 and got[LEF_BAD][0].startswith(_expected_problem(kind)), got


# ---- driverows/characterise/sequential.py ----
VDD = 3.3         # the corners' VPWR
REF = 7.0e-10     # s: a safe end's clock-to-Q
MV_Q = 0.001      # V: the step past / inside a threshold of Q


def test_sequential_limits_are_our_specification():
    assert sequential.Q_LO_FRAC == 0.1 and sequential.Q_HI_FRAC == 0.9
    assert sequential.PUSH_OUT == 1.10
    assert sequential.q_levels(VDD) == (0.1 * VDD, 0.9 * VDD)
    assert sequential.PRINTED_REL == 1e-5 and sequential.PRINTED_ABS == 1e-9
    assert shifter.X_HI_FRAC == 0.9 and shifter.X_LO_FRAC == 0.1


def _passes_cases():
    """(kind, expect, measure, side, bound): each comparison of _passes and its limit."""
    lo, hi = sequential.q_levels(VDD)
    return {"end1": ("end", 1, "q_end", "low", hi), "end0": ("end", 0, "q_end", "high", lo),
            "capture1": ("capture", 1, "q_end", "low", hi), "capture0": ("capture", 0, "q_end", "high", lo),
            "stay1": ("stay", 1, "q_min", "low", hi), "stay0": ("stay", 0, "q_max", "high", lo),
            "push_out": ("capture", 1, "d_q", "high", sequential.PUSH_OUT * REF)}


@pytest.mark.parametrize("name, where", [pytest.param(n, w, id=f"{n}-{c[3]}-{w}")
                                         for n, c in _passes_cases().items() for w in ("past", "inside")])
def test_search_point_verdict_at_its_limit(name, where):
    """A search point with every measure at its rail (Q's end at the expected level, no
    excursion, clock-to-Q at the reference) but one just past its limit fails, just inside
    passes: Q's end 1 mV beyond 90 % / 10 % of VPWR, a held Q's excursion 1 mV past them,
    clock-to-Q 0.1 % over PUSH_OUT x the safe end's."""
    kind, expect, measure, side, bound = _passes_cases()[name]
    m = {"q_end": VDD * expect, "q_max": VDD * expect, "q_min": VDD * expect, "d_q": REF}
    assert sequential._passes(kind, expect, m, VDD, REF)
    step = bound * REL if measure == "d_q" else MV_Q
    past = (1 if side == "high" else -1) * step
    m[measure] = bound + (past if where == "past" else -past)
    assert sequential._passes(kind, expect, m, VDD, REF) == (where == "inside"), m


def _clock_cases(suffixes):
    return [pytest.param(q, w, id=f"q{q}_{'min' if q else 'max'}-{'low' if q else 'high'}-{w}")
            for q in (1, 0) for w in suffixes]


def _clock_q(q, where):
    """(q_min, q_max) of a bench that wrote Q = q: the excursion just past / inside its level."""
    lo, hi = sequential.q_levels(VDD)
    if q:
        return hi + (-MV_Q if where == "past" else MV_Q), VDD
    return 0.0, lo + (MV_Q if where == "past" else -MV_Q)


@pytest.mark.parametrize("q, where", _clock_cases(("past", "inside")))
def test_clock_energy_q_held_at_its_limit(q, where):
    """Q written 1 dipping 1 mV below 90 % of VPWR through the clock edges fails (it moved),
    1 mV above passes; Q written 0 rising 1 mV above 10 % fails, 1 mV below passes."""
    assert sequential.clock_q_held(q, *_clock_q(q, where), VDD) == (where == "inside")


@pytest.mark.parametrize("args", [(1, float("nan"), 3.3, VDD), (0, 0.0, None, VDD), (2, 3.3, 3.3, VDD),
                                  (1, 3.3, 3.3, None)])
def test_clock_q_held_refuses_what_it_cannot_judge(args):
    with pytest.raises(DriverowsError):
        sequential.clock_q_held(*args)


@pytest.mark.parametrize("q, where", _clock_cases(("one_bad",)))
def test_clock_energy_one_bad_slew(q, where, monkeypatch, tmp_path):
    """clock_energy over both benches (Q = 0, Q = 1) and every slew, its simulation replaced: all
    just inside but the Q = q bench at one slew just past: it fails naming that bench and slew;
    all just inside, it returns its tables."""
    cell = "drvhv_dfrtp_1"
    meta = registry.load(cell).CELL
    slews = sequential.axes(sequential.drive(cell))[0]
    k_bad = len(slews) // 2
    monkeypatch.setattr(sequential, "common", lambda *a, **k: {"vdd": VDD})
    monkeypatch.setattr(sequential, "_deck", lambda *a, **k: ("* deck", {}))
    monkeypatch.setattr(sequential, "simulate_many",
                        lambda items, *a, **k: [(tmp_path / Path(str(root)).name.split(".")[-1], False)
                                                for _, _, root in items])

    def measured(bad):
        def measure(d, blocks, names):
            q_of = int(d.name[-1])       # clock_q0 / clock_q1
            out = {}
            for i in range(len(blocks)):
                q_min, q_max = _clock_q(q_of, "past" if bad and (q_of, i) == (q, k_bad) else "inside")
                out[i] = {"q_open": -1e-13, "q_close": -1e-13, "q_open_tail": 0.0, "q_close_tail": 0.0,
                          "q_max": q_max, "q_min": q_min}
            return out
        return measure
    net = tmp_path / f"{cell}.spice"
    net.write_text(f".subckt {cell}\n.ends\n")
    monkeypatch.setattr(sequential, "measure", measured(False))
    res = sequential.clock_energy(cell, "tt_025C_3v30", net, {}, meta)
    assert len(res["open"]) == len(slews)
    monkeypatch.setattr(sequential, "measure", measured(True))
    with pytest.raises(DriverowsError, match=rf"clock energy \(q{q}\): Q moved .* at slew {k_bad} "):
        sequential.clock_energy(cell, "tt_025C_3v30", net, {}, meta)


WIN_R, WIN_F = sequential.E1 - sequential.WIN_LEAD + sequential.PERIOD_NS, \
    sequential.E2 - sequential.WIN_LEAD + sequential.PERIOD_NS
PS = 1e-3         # ns


def _settle(edge, where):
    """{e_rise, e_fall} in s: the `edge`'s settling time 1 ps past / inside its window's end."""
    win = WIN_R if edge == "rise" else WIN_F
    v = {"e_rise": (WIN_R - 1.0) * 1e-9, "e_fall": (WIN_F - 1.0) * 1e-9}
    v[f"e_{edge}"] = (win + (PS if where == "past" else -PS)) * 1e-9
    return v


@pytest.mark.parametrize("edge, where", [pytest.param(e, w, id=f"settle_{e}-high-{w}")
                                         for e in ("rise", "fall") for w in ("past", "inside")])
def test_energy_window_settling_at_its_limit(edge, where):
    """An output settling 1 ps after its energy window closes is late, 1 ps before is not."""
    assert sequential.late_points({(0, 0): _settle(edge, where)}, WIN_R, WIN_F) == \
        ([(0, 0)] if where == "past" else [])


@pytest.mark.parametrize("edge", [pytest.param(e, id=f"settle_{e}-high-one_bad") for e in ("rise", "fall")])
def test_energy_window_one_bad_point(edge):
    """A 7 x 7 table all 1 ps inside its windows but one point 1 ps past: that point alone is late."""
    values = {(i, j): _settle(edge, "past" if (i, j) == (3, 5) else "inside") for i in range(7) for j in range(7)}
    assert sequential.late_points(values, WIN_R, WIN_F) == [(3, 5)]
    # a clear arc judges one edge only: the other's lateness is not its business
    only = {"rise_only": True} if edge == "fall" else {"fall_only": True}
    assert sequential.late_points(values, WIN_R, WIN_F, **only) == []


def _printed_tol(ns):
    return sequential.PRINTED_REL * abs(ns) + sequential.PRINTED_ABS


@pytest.mark.parametrize("side, where", [pytest.param(s, w, id=f"replay-{s}-{w}")
                                         for s in ("low", "high") for w in ("past", "inside")])
def test_printed_point_at_its_limit(side, where):
    """A printed point 1 % beyond the print tolerance of the replay's value disagrees, 1 % inside
    agrees, above and below."""
    for ns in (1.5, -0.25, 0.0):
        d = _printed_tol(ns) * (1.01 if where == "past" else 0.99) * (1 if side == "high" else -1)
        assert sequential.printed_agrees(ns + d, ns) == (where == "inside"), (ns, d)


def _search_log(t, shifted=None):
    """The log of a search whose every round passes, each point printed as the replay's midpoint;
    shifted (round, offset ns) prints that round's point off by the offset."""
    lines = ["ROUND -1 {} 1 3.3 3.3 0 7e-10".format(t["hi"])]
    lo, hi = t["lo"], t["hi"]
    for r in range(sequential.ROUNDS):
        mid = (lo + hi) / 2
        point = mid + (shifted[1] if shifted and shifted[0] == r else 0.0)
        lines.append(f"ROUND {r} {point!r} 1 3.3 3.3 0 7e-10")
        hi = mid
    lines.append(f"RESULT {lo!r} {hi!r} 0")
    return "\n".join(lines) + "\n", hi


@pytest.mark.parametrize("side", [pytest.param(s, id=f"replay-{s}-one_bad") for s in ("low", "high")])
def test_search_replay_one_bad_round(side):
    """A search log whose rounds all print the replay's points but one printed 1 % past the
    tolerance: the search fails naming that round; 1 % inside, it gives the replay's result."""
    t = {"lo": -1.0, "hi": 3.0, "param": "off"}
    log, want = _search_log(t)
    assert sequential.search_result(t, log, "w", "d") == want
    r_bad = 4
    mid = t["lo"] + (t["hi"] - t["lo"]) / 2 ** (r_bad + 1)      # every round passes: hi halves toward lo
    sign = 1 if side == "high" else -1
    log, _ = _search_log(t, (r_bad, sign * _printed_tol(mid) * 0.99))
    assert sequential.search_result(t, log, "w", "d") == want
    log, _ = _search_log(t, (r_bad, sign * _printed_tol(mid) * 1.01))
    with pytest.raises(DriverowsError, match=rf"round {r_bad} ran"):
        sequential.search_result(t, log, "w", "d")


# ---- driverows/characterise/shifter.py: the lowest LVPWR that still switches ----
def _steps():
    n = int(round((shifter.LVPWR_TOP_V - shifter.LVPWR_BOTTOM_V) / shifter.LVPWR_STEP_V))
    return [round(shifter.LVPWR_TOP_V - k * shifter.LVPWR_STEP_V, 3) for k in range(n + 1)]


def _x(term, where, top):
    """(x high, x low) on a supply `top` with `term` just past / inside its level, the other at its rail."""
    if term == "x_hi":
        return shifter.X_HI_FRAC * top + (-MV_Q if where == "past" else MV_Q), 0.0
    return top, shifter.X_LO_FRAC * top + (MV_Q if where == "past" else -MV_Q)


def _shifter_cases(suffixes):
    return [pytest.param(dom, term, w, id=f"{dom}_{term}-{'low' if term == 'x_hi' else 'high'}-{w}")
            for dom in ("vpwr", "lvpwr") for term in ("x_hi", "x_lo") for w in suffixes]


@pytest.mark.parametrize("domain, term, where", _shifter_cases(("past", "inside")))
def test_shifter_switches_at_its_limit(domain, term, where):
    """X on VPWR (an up-shifter, 3.3 V) or on the LVPWR step (a down-shifter, at 1.8 V): X after
    A's rise 1 mV under 90 % of its supply fails, 1 mV over passes; after A's fall 1 mV over 10 %
    fails, 1 mV under passes."""
    top = VDD if domain == "vpwr" else 1.8
    assert shifter.switches(*_x(term, where, top), top) == (where == "inside")


@pytest.mark.parametrize("domain, term, where", _shifter_cases(("one_bad",)))
def test_shifter_one_bad_step(domain, term, where):
    """Every LVPWR step from 1.98 V down just inside, one step (1.78 V) just past: the lowest
    passing LVPWR is the step above it (1.80 V); every step inside: the bottom step; the top
    step past: none."""
    steps = _steps()
    vdd = VDD if domain == "vpwr" else None
    top = (lambda v: VDD) if domain == "vpwr" else (lambda v: v)
    k_bad = steps.index(1.78)
    inside = {v: _x(term, "inside", top(v)) for v in steps}
    assert shifter.lowest_passing(steps, inside, vdd) == steps[-1]
    got = {**inside, steps[k_bad]: _x(term, "past", top(steps[k_bad]))}
    assert shifter.lowest_passing(steps, got, vdd) == steps[k_bad - 1] == 1.8
    got = {**inside, steps[0]: _x(term, "past", top(steps[0]))}
    assert shifter.lowest_passing(steps, got, vdd) is None


@pytest.mark.parametrize("args", [(float("nan"), 0.0, 3.3), (3.3, None, 3.3), (3.3, 0.0, 0.0)])
def test_shifter_refuses_what_it_cannot_judge(args):
    with pytest.raises(DriverowsError):
        shifter.switches(*args)


# ---- checks/lvs.py: a cell without devices ----
@pytest.mark.parametrize("where", ["inside", "past", "one_bad"],
                         ids=[f"ports-exact-{w}" for w in ("inside", "past", "one_bad")])
def test_deviceless_cell_ports_at_their_limit(where):
    """A tap or fill cell has no devices for netgen to compare: LVS holds its layout's ports equal
    to its schematic's. The same set passes (in any order); one port missing, or one extra
    beside the four supplies, fails and is named."""
    from checks import lvs
    sch = ["VPWR", "VGND", "VPB", "VNB"]
    lay = {"inside": sch[::-1], "past": sch[:3], "one_bad": sch + ["A"]}[where]
    ok, result = lvs.port_sets(lay, sch)
    assert ok is (where == "inside"), result
    if where != "inside":
        assert result == f"MISMATCH ports layout {sorted(lay)} vs schematic {sorted(sch)}", result
