"""The independent Liberty audit (checks/libaudit) in CI: CI's three committed files within the
tolerances of checks/libaudit/tolerances.yaml (or listed misses), the report holding this run's
figures, the audit sharing nothing with driverows.characterise, and every damaged copy failing:
each entry type x2 and x0.5, rise/fall and positive/negative exchanged, setup and hold exchanged,
the default arc of a non-unate pin replaced by its best state, one wrong entry in the ss file
only, one wrong pin among right ones, each tolerance just past (fails) and just inside (passes)
on each side, and input it cannot read or tools it cannot run (exit 2).

Damaged copies are audited for the damaged cell only, sharing the stage's memo of decks: a
deck whose text the damage does not change is not simulated again."""
import ast
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import libedit as E
from checks.libaudit import judge
from checks.libaudit.audit import audit
from checks.libaudit.libread import Fail
from checks.libaudit.report import listed_misses, outcome, section
from conftest import AUDIT_FILES
from driverows import ROOT

TT, SS, LV = AUDIT_FILES
SPEC = judge.load_spec()
TOL = SPEC["tolerances"]


def lib_text(corner):
    return (ROOT / "lib" / f"drvhv__{corner}.lib").read_text()


def run_copy(text, corner, cells, memo, tmp_path, name="damaged"):
    """Audit a damaged copy (written under tmp_path with the file's own name) for `cells`."""
    d = tmp_path / name
    d.mkdir(exist_ok=True)
    path = d / f"drvhv__{corner}.lib"
    path.write_text(text)
    return audit(path, cells, workdir=d / "work", memo=memo, threads=2)


def failing(r):
    return [i for i, ok in zip(r["items"], r["pass"]) if not ok]


def item(r, cell, entry, where_has):
    got = [i for i in r["items"] if i.cell == cell and i.entry == entry and where_has in i.where]
    assert len(got) == 1, (cell, entry, where_has, [i.where for i in got])
    return got[0]


# ---- the committed files ----
@pytest.mark.parametrize("corner", AUDIT_FILES)
def test_committed_file_within_tolerance(corner, libaudit_results):
    """Every entry the audit compares is within tolerance, or past it and listed on the unmet
    list (a listed one within tolerance again is a failure: its row is out of date)."""
    res, _ = libaudit_results
    r = res[corner]
    new, stale, held = outcome(r, listed_misses())
    assert not new, "past tolerance and not on reports/unmet.yaml:\n" + "\n".join(new)
    assert not stale, "on reports/unmet.yaml but within tolerance now (remove the row):\n" + "\n".join(stale)
    assert len(r["items"]) > 100 * len(r["cells"]) // 10, len(r["items"])


def test_every_cell_kind_audited(libaudit_results):
    """The spec's cells cover every kind, and each CI file audits every listed cell it holds
    (the split-supply file the level shifters, the others the rest)."""
    res, _ = libaudit_results
    assert res[LV]["cells"] == ["drvhv_lsup_1", "drvhv_lsdn_1"]
    assert set(res[TT]["cells"]) == set(SPEC["cells"]) - {"drvhv_lsup_1", "drvhv_lsdn_1"}
    assert res[TT]["cells"] == res[SS]["cells"]
    kinds = {i.entry for r in res.values() for i in r["items"]}
    for entry in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power",
                  "capacitance", "rise_capacitance", "fall_capacitance", "leakage_power", "cell_leakage_power",
                  "timing_sense", "function", "three_state", "max_transition", "vih", "vil",
                  "min_pulse_width_high", "min_pulse_width_low"):
        assert entry in kinds, entry


def test_report_holds_this_run(libaudit_results):
    """reports/liberty_audit.md's section of each CI file is what this run gives (its table and
    its list of entries past tolerance; the run line names the commit that wrote it)."""
    res, _ = libaudit_results
    text = (ROOT / "reports" / "liberty_audit.md").read_text()
    listed = listed_misses()
    for corner, r in res.items():
        mine = section(r, SPEC, "", listed)
        name = f"## drvhv__{corner}.lib"
        assert name in text, f"{name} missing from reports/liberty_audit.md (make liberty-audit)"
        committed = text.split(name, 1)[1].split("\n## ", 1)[0]
        table = lambda s: [ln for ln in s.splitlines() if ln.startswith(("|", "- drvhv", "Past"))]  # noqa: E731
        assert table(committed) == table(mine), f"{name}: the report is not this run's (make liberty-audit)"


def test_audit_imports_nothing_from_characterisation():
    """No module of checks/libaudit names driverows.characterise or char/, and importing the
    audit loads no module of it."""
    for f in sorted((ROOT / "checks" / "libaudit").glob("*.py")):
        tree = ast.parse(f.read_text())
        for node in ast.walk(tree):
            if isinstance(node, ast.ImportFrom):
                assert not (node.module or "").startswith("driverows.characterise"), f
                assert not (node.module == "driverows" and any(a.name == "characterise" for a in node.names)), f
            if isinstance(node, ast.Import):
                assert not any(a.name.startswith("driverows.characterise") for a in node.names), f
            if isinstance(node, ast.Constant) and isinstance(node.value, str):   # no path into char/
                assert not re.search(r"\bchar/\w|characterise/\w", node.value), (f, node.value[:80])
    code = ("import sys; import checks.libaudit.audit, checks.libaudit.seq, checks.libaudit.special, "
            "checks.libaudit.__main__; print(sorted(m for m in sys.modules if 'characteris' in m))")
    out = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True,
                         env=dict(os.environ, PYTHONPATH=str(ROOT)))
    assert out.returncode == 0 and out.stdout.strip() == "[]", out.stdout + out.stderr


def test_cut_models_equal_the_full_library(tmp_path):
    """The audit's model deck (the kit's section cut to the g5v0d10v5 FETs by its own code) gives
    the same figures as the kit's whole library on inv_1 and nand2_1 at tt."""
    from checks.libaudit import spice
    got = {}
    for full in (False, True):
        orig = spice.Ctx.__init__

        def init(self, *a, full=full, **k):
            orig(self, *a, **k)
            self.full_models = full
        spice.Ctx.__init__ = init
        try:
            r = audit(ROOT / "lib" / f"drvhv__{TT}.lib", ["drvhv_inv_1", "drvhv_nand2_1"],
                      workdir=tmp_path / str(full), threads=2)
        finally:
            spice.Ctx.__init__ = orig
        got[full] = {i.key: i.sim for i in r["items"]}
    assert got[False].keys() == got[True].keys()
    differs = lambda a, b: a != b if isinstance(a, str) else abs(a - b) > 1e-9 * max(1.0, abs(a))  # noqa: E731
    diff = [(k, a, got[True][k]) for k, a in got[False].items() if differs(a, got[True][k])]
    assert not diff, diff[:5]


# ---- damaged copies: each entry type x2 and x0.5 ----
def _table_edit(cell, pin, table, i, j, group="timing", **attrs):
    """edit(text, factor) scales one table entry; edit(text, value=v) sets it."""
    def edit(text, factor=None, value=None):
        span = E.arc(text, cell, pin, group, **attrs)
        return E.scale_entry(text, E.table(text, span, table), i, j, factor=factor, value=value)
    return edit


def _pin_attr_edit(cell, pin, attr):
    """edit(text, factor) scales a pin attribute; edit(text, value=v) sets it."""
    def edit(text, factor=None, value=None):
        span = E.pin(text, cell, pin)
        v = value if value is not None else float(E.get_attr(text, span, attr)) * factor
        return E.set_attr(text, span, attr, f"{v:.7g}")
    return edit


def _leak_edit(cell, when):
    """edit(text, factor) scales one leakage_power value; edit(text, value=v) sets it."""
    def edit(text, factor=None, value=None):
        s, e = E.cell(text, cell)
        body = text[s:e]
        old = next(ln for ln in body.splitlines() if f'when : "{when}"' in ln and "leakage_power" in ln)
        v = value if value is not None else float(old.split("value :")[1].split(";")[0]) * factor
        new = old.split("value :")[0] + f"value : {v:.7g};" + old.split(";", 2)[-1]
        return text[:s] + body.replace(old, new) + text[e:]
    return edit


def _cell_attr_edit(cell, attr):
    def edit(text, factor):
        s, e = E.cell(text, cell)
        body = text[s:e]
        head = body.split("pin (", 1)[0]
        v = float(E.get_attr(head, (0, len(head)), attr))
        return text[:s] + E.set_attr(body, (0, len(head)), attr, f"{v * factor:.6g}") + text[e:]
    return edit


# (id, corner, cell, entry type that must fail, edit(text, factor))
ENTRY_DAMAGES = [
    ("cell_rise", TT, "drvhv_inv_1", "cell_rise", _table_edit("drvhv_inv_1", "Y", "cell_rise", 3, 3, related_pin="A")),
    ("cell_fall", TT, "drvhv_inv_1", "cell_fall", _table_edit("drvhv_inv_1", "Y", "cell_fall", 6, 6, related_pin="A")),
    ("rise_transition", TT, "drvhv_nand2_1", "rise_transition",
     _table_edit("drvhv_nand2_1", "Y", "rise_transition", 3, 3, related_pin="B")),
    ("fall_transition", SS, "drvhv_nor2_1", "fall_transition",
     _table_edit("drvhv_nor2_1", "Y", "fall_transition", 6, 6, related_pin="A")),
    ("rise_power", TT, "drvhv_aoi21_1", "rise_power",
     _table_edit("drvhv_aoi21_1", "Y", "rise_power", 6, 6, group="internal_power", related_pin="A1")),
    ("fall_power", TT, "drvhv_mux2_1", "fall_power",
     _table_edit("drvhv_mux2_1", "X", "fall_power", 3, 3, group="internal_power", related_pin="S", when="!A0 & A1")),
    ("capacitance", TT, "drvhv_inv_1", "capacitance", _pin_attr_edit("drvhv_inv_1", "A", "capacitance")),
    ("rise_capacitance", LV, "drvhv_lsup_1", "rise_capacitance", _pin_attr_edit("drvhv_lsup_1", "A", "rise_capacitance")),
    ("fall_capacitance", LV, "drvhv_lsup_1", "fall_capacitance", _pin_attr_edit("drvhv_lsup_1", "A", "fall_capacitance")),
    ("leakage_power", TT, "drvhv_nand2_1", "leakage_power", _leak_edit("drvhv_nand2_1", "A & B")),
    ("cell_leakage_power", SS, "drvhv_oai21_1", "cell_leakage_power", _cell_attr_edit("drvhv_oai21_1", "cell_leakage_power")),
    ("three_state_enable", TT, "drvhv_einvp_1", "cell_fall",
     _table_edit("drvhv_einvp_1", "Z", "cell_fall", 3, 3, related_pin="TE", timing_type="three_state_enable")),
    ("three_state_disable", TT, "drvhv_ebufn_2", "cell_rise",
     _table_edit("drvhv_ebufn_2", "Z", "cell_rise", 6, 6, related_pin="TE_B", timing_type="three_state_disable")),
    ("max_capacitance", TT, "drvhv_einvp_1", "max_transition", _pin_attr_edit("drvhv_einvp_1", "Z", "max_capacitance")),
    ("max_transition", SS, "drvhv_buf_2", "max_transition", _pin_attr_edit("drvhv_buf_2", "X", "max_transition")),
    ("tie_max_capacitance", TT, "drvhv_tiehi", "max_transition", _pin_attr_edit("drvhv_tiehi", "HI", "max_capacitance")),
    ("lv_rise_power", LV, "drvhv_lsdn_1", "rise_power",
     _table_edit("drvhv_lsdn_1", "X", "rise_power", 6, 6, group="internal_power", related_pin="A")),
    ("clk_to_q", TT, "drvhv_sdfrtp_1", "cell_rise",
     _table_edit("drvhv_sdfrtp_1", "Q", "cell_rise", 3, 3, related_pin="CLK", timing_type="rising_edge")),
    ("clear", SS, "drvhv_dfrtp_1", "cell_fall",
     _table_edit("drvhv_dfrtp_1", "Q", "cell_fall", 0, 0, related_pin="RESET_B", timing_type="clear")),
    ("preset", TT, "drvhv_dfstp_1", "cell_rise",
     _table_edit("drvhv_dfstp_1", "Q", "cell_rise", 3, 3, related_pin="SET_B", timing_type="preset")),
    ("latch_d_to_q", TT, "drvhv_dlxtp_1", "fall_transition",
     _table_edit("drvhv_dlxtp_1", "Q", "fall_transition", 3, 3, related_pin="D", timing_type=None)),
    ("setup_rise", TT, "drvhv_dfrtp_1", "rise_constraint",
     _table_edit("drvhv_dfrtp_1", "D", "rise_constraint", 1, 1, related_pin="CLK", timing_type="setup_rising")),
    ("setup_fall", SS, "drvhv_dfstp_1", "fall_constraint",
     _table_edit("drvhv_dfstp_1", "D", "fall_constraint", 2, 2, related_pin="CLK", timing_type="setup_rising")),
    ("hold_rise", TT, "drvhv_dfrtp_1", "rise_constraint",
     _table_edit("drvhv_dfrtp_1", "D", "rise_constraint", 1, 1, related_pin="CLK", timing_type="hold_rising")),
    ("hold_fall_latch", TT, "drvhv_dlxtn_1", "fall_constraint",
     _table_edit("drvhv_dlxtn_1", "D", "fall_constraint", 2, 2, related_pin="GATE_N", timing_type="hold_rising")),
    ("scan_setup", TT, "drvhv_sdfrtp_1", "rise_constraint",
     _table_edit("drvhv_sdfrtp_1", "SCE", "rise_constraint", 1, 1, related_pin="CLK", timing_type="setup_rising")),
    ("recovery", TT, "drvhv_dfrtp_1", "rise_constraint",
     _table_edit("drvhv_dfrtp_1", "RESET_B", "rise_constraint", 1, 1, related_pin="CLK", timing_type="recovery_rising")),
    ("removal", TT, "drvhv_dfstp_1", "rise_constraint",
     _table_edit("drvhv_dfstp_1", "SET_B", "rise_constraint", 0, 0, related_pin="CLK", timing_type="removal_rising")),
    ("min_pulse_width_high", TT, "drvhv_dfrtp_1", "min_pulse_width_high",
     _pin_attr_edit("drvhv_dfrtp_1", "CLK", "min_pulse_width_high")),
    ("min_pulse_width_low", SS, "drvhv_dfrtp_1", "min_pulse_width_low",
     _pin_attr_edit("drvhv_dfrtp_1", "RESET_B", "min_pulse_width_low")),
    ("clock_pin_rise_power", TT, "drvhv_dfrtp_1", "rise_power",
     _table_edit("drvhv_dfrtp_1", "CLK", "rise_power", 6, None, group="internal_power", when="((D)&Q)|(!(D)&!Q)")),
    ("clock_pin_fall_power", TT, "drvhv_dfstp_1", "fall_power",
     _table_edit("drvhv_dfstp_1", "CLK", "fall_power", 3, None, group="internal_power", when=None)),
    ("flop_leakage", TT, "drvhv_dfrtp_1", "leakage_power", _leak_edit("drvhv_dfrtp_1", "CLK & D & RESET_B")),
    ("scan_capacitance", TT, "drvhv_sdfrtp_1", "capacitance", _pin_attr_edit("drvhv_sdfrtp_1", "SCD", "capacitance")),
]


@pytest.mark.parametrize("factor", [2.0, 0.5], ids=["x2", "x0.5"])
@pytest.mark.parametrize("case", ENTRY_DAMAGES, ids=[c[0] for c in ENTRY_DAMAGES])
def test_entry_times_2_and_half_fails(case, factor, libaudit_results, tmp_path):
    _, corner, cell, entry, edit = case
    _, memo = libaudit_results
    r = run_copy(edit(lib_text(corner), factor), corner, [cell], memo, tmp_path)
    bad = failing(r)
    assert any(i.entry == entry for i in bad), [i.key for i in bad]


# ---- exchanged and replaced entries ----
def _swap_tables(cell, pin, a, b, **attrs):
    def edit(text):
        span = E.arc(text, cell, pin, "timing", **attrs)
        ta, tb = E.table(text, span, a), E.table(text, span, b)
        va, vb = E.values(text, ta), E.values(text, tb)
        text = E.set_values(text, ta, vb)
        span = E.arc(text, cell, pin, "timing", **attrs)
        return E.set_values(text, E.table(text, span, b), va)
    return edit


def _set_sense(cell, pin, sense, **attrs):
    def edit(text):
        return E.set_attr(text, E.arc(text, cell, pin, "timing", **attrs), "timing_sense", sense)
    return edit


def _default_best_state(text):
    """mux2_1 S->X: the default group (the slowest state) given the faster state's tables."""
    cell, pin = "drvhv_mux2_1", "X"
    states = ["!A0 & A1", "A0 & !A1"]
    tabs = {w: {t: E.values(text, E.table(text, E.arc(text, cell, pin, related_pin="S", when=w), t))
                for t in ("cell_rise", "cell_fall")} for w in states}
    for t in ("cell_rise", "cell_fall"):
        best = min(states, key=lambda w: tabs[w][t][6][6])
        text = E.set_values(text, E.table(text, E.arc(text, cell, pin, related_pin="S", when=None), t), tabs[best][t])
    return text


EXCHANGES = [
    ("cell_rise<->cell_fall", "drvhv_inv_1", "cell_rise", _swap_tables("drvhv_inv_1", "Y", "cell_rise", "cell_fall",
                                                                     related_pin="A")),
    ("rise<->fall_transition", "drvhv_nand2_1", "rise_transition",
     _swap_tables("drvhv_nand2_1", "Y", "rise_transition", "fall_transition", related_pin="A")),
    ("negative->positive_unate", "drvhv_nor2_1", "timing_sense", _set_sense("drvhv_nor2_1", "Y", "positive_unate",
                                                                           related_pin="B")),
    ("positive->negative_unate", "drvhv_buf_2", "timing_sense", _set_sense("drvhv_buf_2", "X", "negative_unate",
                                                                          related_pin="A")),
    ("non_unate->positive_unate", "drvhv_xor2_1", "timing_sense", _set_sense("drvhv_xor2_1", "Y", "positive_unate",
                                                                            related_pin="A", when=None)),
    ("default arc = best state", "drvhv_mux2_1", "cell_rise", _default_best_state),
]


def _setup_hold_exchanged(text):
    """dfrtp_1 D: the setup group called hold and the hold group called setup."""
    cell, pin = "drvhv_dfrtp_1", "D"
    text = E.set_attr(text, E.arc(text, cell, pin, related_pin="CLK", timing_type="setup_rising"),
                      "timing_type", "hold_risingX")
    text = E.set_attr(text, E.arc(text, cell, pin, related_pin="CLK", timing_type="hold_rising"),
                      "timing_type", "setup_rising")
    return E.set_attr(text, E.arc(text, cell, pin, related_pin="CLK", timing_type="hold_risingX"),
                      "timing_type", "hold_rising")


def _ff_attr(cell, attr, value):
    def edit(text):
        s, e = E.cell(text, cell)
        body = text[s:e]
        line = next(ln for ln in body.splitlines() if ln.strip().startswith(("ff (", "latch (")))
        old = line.split(f"{attr} : ")[1].split(";")[0]
        return text[:s] + body.replace(line, line.replace(f"{attr} : {old};", f'{attr} : "{value}";')) + text[e:]
    return edit


EXCHANGES += [
    ("setup<->hold", "drvhv_dfrtp_1", "rise_constraint", _setup_hold_exchanged),
    ("next_state turned over", "drvhv_dfrtp_1", "next_state", _ff_attr("drvhv_dfrtp_1", "next_state", "!D")),
    ("clear turned over", "drvhv_dfrtp_1", "clear", _ff_attr("drvhv_dfrtp_1", "clear", "RESET_B")),
    ("latch enable turned over", "drvhv_dlxtp_1", "enable", _ff_attr("drvhv_dlxtp_1", "enable", "!GATE")),
]


# a sequential cell's benches follow its ff / latch strings: turned over, a search can find no
# safe end and the audit stops (exit 2, naming the search) instead of judging the string
MAY_STOP = {"next_state turned over", "clear turned over", "latch enable turned over"}


@pytest.mark.parametrize("case", EXCHANGES, ids=[c[0] for c in EXCHANGES])
def test_exchanged_entries_fail(case, libaudit_results, tmp_path):
    name, cell, entry, edit = case
    _, memo = libaudit_results
    try:
        r = run_copy(edit(lib_text(TT)), TT, [cell], memo, tmp_path)
    except Fail as e:
        assert name in MAY_STOP, e
        return
    assert any(i.entry == entry for i in failing(r)), [i.key for i in failing(r)]


def test_rise_fall_swap_caught_wherever_they_differ_past_tolerance(libaudit_results, tmp_path):
    """inv_1 A->Y with cell_rise and cell_fall exchanged: every point where the two differ by more
    than twice the delay tolerance fails (at [3][3] they differ by 3 %, inside 5 %: no bench can
    tell them apart there, the corners do)."""
    res, memo = libaudit_results
    r = run_copy(EXCHANGES[0][3](lib_text(TT)), TT, ["drvhv_inv_1"], memo, tmp_path)
    caught = {i.where for i in failing(r) if i.entry in ("cell_rise", "cell_fall")}
    for where in ("A->Y [0][0]", "A->Y [3][3]", "A->Y [6][6]"):
        rise, fall = (item(res[TT], "drvhv_inv_1", e, where) for e in ("cell_rise", "cell_fall"))
        if abs(rise.sim - fall.sim) > 2 * TOL["delay"]["rel"] * max(rise.sim, fall.sim):
            assert where in caught, (where, caught)
    assert caught


def test_wrong_entry_in_ss_only(libaudit_results, tmp_path):
    """One entry x1.3 in the ss file (tt untouched): the ss audit fails on it alone."""
    _, memo = libaudit_results
    edit = _table_edit("drvhv_nand2_1", "Y", "cell_fall", 6, 6, related_pin="A")
    ss = run_copy(edit(lib_text(SS), 1.3), SS, ["drvhv_nand2_1"], memo, tmp_path, "ss")
    tt = run_copy(lib_text(TT), TT, ["drvhv_nand2_1"], memo, tmp_path, "tt")
    assert [i.key for i in failing(ss)] == ["drvhv_nand2_1 cell_fall A->Y [6][6]"]
    assert failing(tt) == []


def test_one_wrong_pin_among_right_ones(libaudit_results, tmp_path):
    """nand2_1 pin B's cell_rise table x2 (every entry): only B's cell_rise items fail, A's pass."""
    _, memo = libaudit_results
    text = lib_text(TT)
    span = E.arc(text, "drvhv_nand2_1", "Y", related_pin="B")
    t = E.table(text, span, "cell_rise")
    text = E.set_values(text, t, [[v * 2 for v in row] for row in E.values(text, t)])
    r = run_copy(text, TT, ["drvhv_nand2_1"], memo, tmp_path)
    bad = failing(r)
    assert bad and all(i.entry == "cell_rise" and i.where.startswith("B->Y") for i in bad), [i.key for i in bad]
    assert all(ok for i, ok in zip(r["items"], r["pass"]) if i.where.startswith("A->Y"))


def test_function_strings_checked(libaudit_results, tmp_path):
    """A function and a three_state string each turned over fail as `function` / `three_state`."""
    _, memo = libaudit_results
    text = lib_text(TT)
    text = E.set_attr(text, E.pin(text, "drvhv_nand2_1", "Y"), "function", "(A&B)", quoted=True)
    text = E.set_attr(text, E.pin(text, "drvhv_einvp_1", "Z"), "three_state", "TE", quoted=True)
    r = run_copy(text, TT, ["drvhv_nand2_1", "drvhv_einvp_1"], memo, tmp_path)
    got = {(i.cell, i.entry) for i in failing(r)}
    assert ("drvhv_nand2_1", "function") in got and ("drvhv_einvp_1", "three_state") in got, got


def test_schmitt_thresholds_exchanged(libaudit_results, tmp_path):
    _, memo = libaudit_results
    text = lib_text(TT)
    s = text.index("input_voltage (drvhv_schmitt_1_A)")
    e = text.index("}", s)
    block = text[s:e]
    vil, vih = E.get_attr(block, (0, len(block)), "vil"), E.get_attr(block, (0, len(block)), "vih")
    block = block.replace(f"vil : {vil};", "vil : X;").replace(f"vih : {vih};", f"vih : {vil};").replace(
        "vil : X;", f"vil : {vih};")
    r = run_copy(text[:s] + block + text[e:], TT, ["drvhv_schmitt_1"], memo, tmp_path)
    assert {i.entry for i in failing(r)} >= {"vil", "vih"}


# ---- each tolerance just past (fails) and just inside (passes), on each side ----
def _vih_setter(text, value):
    s = text.index("input_voltage (drvhv_schmitt_1_A)")
    e = text.index("}", s)
    return E.set_attr(text, (s, e), "vih", f"{value:.7g}")


# (kind, corner, cell, entry, where in the item, setter(text, value))
EDGES = [
    ("delay", TT, "drvhv_inv_1", "cell_rise", "A->Y [3][3]", _table_edit("drvhv_inv_1", "Y", "cell_rise", 3, 3,
                                                                         related_pin="A")),
    ("transition", TT, "drvhv_nand2_1", "fall_transition", "A->Y [6][6]",
     _table_edit("drvhv_nand2_1", "Y", "fall_transition", 6, 6, related_pin="A")),
    ("energy", TT, "drvhv_inv_1", "rise_power", "A->Y [6][6]",
     _table_edit("drvhv_inv_1", "Y", "rise_power", 6, 6, group="internal_power", related_pin="A")),
    ("capacitance", TT, "drvhv_nand2_1", "capacitance", "B rising", _pin_attr_edit("drvhv_nand2_1", "B", "capacitance")),
    ("leakage", TT, "drvhv_nor2_1", "leakage_power", 'when "!A & !B"', _leak_edit("drvhv_nor2_1", "!A & !B")),
    ("voltage", TT, "drvhv_schmitt_1", "vih", "", _vih_setter),
    ("limit", TT, "drvhv_einvp_1", "max_transition", "", _pin_attr_edit("drvhv_einvp_1", "Z", "max_transition")),
    ("constraint", TT, "drvhv_dfrtp_1", "rise_constraint", "D setup_rising [1][1]",
     _table_edit("drvhv_dfrtp_1", "D", "rise_constraint", 1, 1, related_pin="CLK", timing_type="setup_rising")),
]


@pytest.mark.parametrize("side", [+1, -1], ids=["high", "low"])
@pytest.mark.parametrize("case", EDGES, ids=[c[0] for c in EDGES])
def test_tolerance_edges(case, side, libaudit_results, tmp_path):
    """The entry set to the audit's value +- the tolerance tolerances.yaml states for its kind,
    times 1.02 (must fail) and 0.98 (must pass)."""
    kind, corner, cell, entry, where, setter = case
    res, memo = libaudit_results
    it = item(res[corner], cell, entry, where)
    assert it.kind == kind
    t = TOL[kind]
    limit = {"delay": t.get("rel", 0) * abs(it.sim), "transition": t.get("rel", 0) * abs(it.sim),
             "capacitance": t.get("rel", 0) * abs(it.sim), "limit": t.get("rel", 0) * abs(it.sim),
             "energy": t.get("rel", 0) * abs(it.sim) + t.get("abs", 0),
             "leakage": t.get("rel", 0) * abs(it.sim) + t.get("abs", 0),
             "voltage": t.get("abs", 0), "constraint": t.get("abs", 0)}[kind]
    assert limit > 0
    for factor, ok in ((1.02, False), (0.98, True)):
        text = setter(lib_text(corner), value=it.sim + side * factor * limit)
        r = run_copy(text, corner, [cell], memo, tmp_path, f"f{factor}")
        got = item(r, cell, entry, where)
        assert judge.verdict(got, TOL) is ok, (factor, got.lib, got.sim, limit)


# ---- input the audit cannot read, tools it cannot run: exit 2 ----
def _cli(args, env=None):
    return subprocess.run([sys.executable, "-m", "checks.libaudit", *args], cwd=ROOT, capture_output=True,
                          text=True, env=env or dict(os.environ, PYTHONPATH=str(ROOT)))


def _garble(text):
    i = text.index('"0.2593') if '"0.2593' in text else text.index("values (") + 12
    return text[:i] + "abc" + text[i + 3:]


BAD_INPUT = [
    ("empty", lambda t: ""),
    ("truncated", lambda t: t[: len(t) // 2]),
    ("no thresholds", lambda t: t.replace("input_threshold_pct_rise : 50;", "")),
    ("garbled table", _garble),
    ("no operating_conditions", lambda t: t.replace("operating_conditions (", "operating_condition_x (")),
]


@pytest.mark.parametrize("case", BAD_INPUT, ids=[c[0] for c in BAD_INPUT])
def test_bad_input_exit_2(case, tmp_path):
    name, damage = case
    path = tmp_path / f"drvhv__{TT}.lib"
    path.write_text(damage(lib_text(TT)))
    out = _cli([str(path), "--cells", "drvhv_inv_1", "--workdir", str(tmp_path / "w")])
    assert out.returncode == 2 and out.stderr.startswith("error:") and len(out.stderr.splitlines()) <= 12, \
        (out.returncode, out.stdout[-500:], out.stderr[-800:])


def test_unknown_cell_and_missing_file_exit_2(tmp_path):
    out = _cli([str(ROOT / "lib" / f"drvhv__{TT}.lib"), "--cells", "nokit_inv_1", "--workdir", str(tmp_path)])
    assert out.returncode == 2 and "nokit_inv_1" in out.stderr, out.stderr
    out = _cli([str(tmp_path / "nokit.lib"), "--workdir", str(tmp_path)])
    assert out.returncode == 2 and "nokit.lib" in out.stderr, out.stderr


def _stub_path(tmp_path, body):
    d = tmp_path / "bin"
    d.mkdir()
    (d / "ngspice").write_text("#!/bin/sh\n" + body)
    (d / "ngspice").chmod(0o755)
    return f"{d}:{os.environ['PATH']}"


@pytest.mark.parametrize("body", ["exit 139\n", "echo done; exit 0\n", None],
                         ids=["crash_139", "exit_0_no_raw", "not_on_path"])
def test_simulator_that_cannot_run_fails(body, tmp_path):
    """ngspice crashing, exiting 0 without writing its raw file, or missing: exit 2, no verdict."""
    if body is None:       # PATH without ngspice, Magic still on it (they may share a folder)
        d = tmp_path / "bin"
        d.mkdir()
        (d / "magic").symlink_to(shutil.which("magic"))
        path = ":".join([str(d)] + [p for p in os.environ["PATH"].split(":") if not (Path(p) / "ngspice").exists()])
    else:
        path = _stub_path(tmp_path, body)
    env = dict(os.environ, PATH=path, PYTHONPATH=str(ROOT))
    out = _cli([str(ROOT / "lib" / f"drvhv__{TT}.lib"), "--cells", "drvhv_inv_1", "--workdir",
                str(tmp_path / "w")], env=env)
    assert out.returncode == 2 and "ngspice" in out.stderr, (out.returncode, out.stderr[-600:])


def test_cli_exit_1_on_a_damaged_copy(tmp_path):
    text = _table_edit("drvhv_inv_1", "Y", "cell_rise", 3, 3, related_pin="A")(lib_text(TT), 2.0)
    path = tmp_path / f"drvhv__{TT}.lib"
    path.write_text(text)
    out = _cli([str(path), "--cells", "drvhv_inv_1", "--workdir", str(tmp_path / "w")])
    assert out.returncode == 1 and "FAIL drvhv__tt_025C_3v30.lib drvhv_inv_1 cell_rise A->Y [3][3]" in out.stdout, \
        out.stdout[-800:] + out.stderr[-800:]


# ---- the judge: min and max in both orders ----
def test_default_group_takes_the_slowest_state_in_either_order():
    """comb's default group of a non-unate pin is judged against the greatest of its states:
    the same whichever state comes first."""
    from checks.libaudit import comb
    assert comb.slowest([{"x": 1.0}, {"x": 2.0}], "x") == comb.slowest([{"x": 2.0}, {"x": 1.0}], "x") == 2.0
