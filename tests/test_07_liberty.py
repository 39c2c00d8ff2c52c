"""Characterisation and Liberty: tt and ss regenerated and equal to the committed files,
OpenSTA and Yosys accept them, one arc per cell re-simulated within 10 %, bad input errors."""
import re
from pathlib import Path

import pytest
import yaml

from checks import libcheck
from conftest import CASES
from driverows import DESIGN_DIR, DriverowsError, registry
from driverows.characterise import runner
from driverows.characterise.combinational import arcs, timing_senses
from driverows.characterise.liberty import lib_path, liberty_text, parse, same_at

CORNERS = runner.CI_CORNERS
TIMED = [c for c in registry.cell_names() if registry.load(c).CELL.get("inputs")]   # ties/decaps: no arcs


def test_cell_without_spec_is_one_error():
    with pytest.raises(DriverowsError, match="has no spec YAML"):
        runner.spec("drvhv_nospec_1")


def test_spec_with_min_above_max_is_one_error():
    with pytest.raises(DriverowsError, match="out of order"):
        runner.spec("drvhv_inv_1", CASES / "spec_min_gt_max.yaml")


def test_missing_corner_is_one_error():
    with pytest.raises(DriverowsError, match="unknown corner 'tt_025C_9v99'"):
        runner.corner("tt_025C_9v99")


def test_arcs_and_unateness():
    assert arcs(registry.load("drvhv_inv_1").CELL) == [("A", "Y", "negative_unate", {})]
    assert arcs(registry.load("drvhv_buf_2").CELL) == [("A", "X", "positive_unate", {})]
    senses = timing_senses(arcs(registry.load("drvhv_mux2_1").CELL))
    assert senses == {("A0", "X"): "positive_unate", ("A1", "X"): "positive_unate", ("S", "X"): "non_unate"}
    # S: one arc per sensitising state (A0, A1 apart), each with its own direction
    assert [(a[2], a[3]) for a in arcs(registry.load("drvhv_mux2_1").CELL) if a[0] == "S"] == \
        [("positive_unate", {"A0": 0, "A1": 1}), ("negative_unate", {"A0": 1, "A1": 0})]


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_equals_regenerated(corner, char_results):
    committed = lib_path(corner).read_text()
    fresh = liberty_text(corner, char_results[corner])
    assert same_at(committed, fresh, 3), f"{lib_path(corner).name} differs from a fresh run (3 significant digits)"


@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_area_equals_lef(corner):
    from driverows.lef import read_cell_shapes
    from driverows.build import cell_gds
    cells = parse(lib_path(corner))
    for cell in runner.corner_cells(registry.cell_names(), corner):
        (x0, y0), (x1, y1) = read_cell_shapes(cell_gds(cell), cell)["boundary"]
        assert abs(cells[cell]["area"] - (x1 - x0) * (y1 - y0)) < 1e-3, cell


@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_reads_without_warning_and_times_every_cell(corner):
    res = libcheck.sta_check(lib_path(corner))
    assert res["code"] == 0 and not res["warnings"], "\n".join(res["warnings"]) or res["log"][-2000:]
    assert all(res["paths"].values()), [c for c, ok in res["paths"].items() if not ok]


@pytest.mark.parametrize("corner", runner.CI_LOGIC_CORNERS)
def test_yosys_accepts_liberty(corner):
    res = libcheck.yosys_check(lib_path(corner))
    assert res["read_code"] == 0, res["read_log"][-2000:]
    assert res["dfflibmap_code"] == 0, res["dfflibmap_log"][-2000:]
    # ABC maps only onto libraries of three or more gate classes (NAND/NOR/... are here now)
    assert res["gate_classes"] >= 3
    assert res["code"] == 0, res["log"][-2000:]
    stat = res["log"].split("Printing statistics")[-1]
    assert "drvhv_" in stat and "$_" not in stat, stat[-2000:]


@pytest.mark.parametrize("cell", TIMED)
def test_one_arc_per_cell_within_10_percent(cell):
    corner = runner.CI_SHIFTER_CORNERS[0] if registry.load(cell).CELL.get("level_shifter") else "tt_025C_3v30"
    lib = parse(lib_path(corner))
    got = libcheck.recheck(corner, cell, lib)
    if registry.load(cell).CELL.get("sequential"):   # the setup and hold of D are rechecked too
        assert {"setup_rising rise_constraint", "setup_falling rise_constraint",
                "hold_rising rise_constraint", "hold_falling rise_constraint"} & set(got)
    bad = libcheck.recheck_problems(got)
    assert not bad, f"{cell}: {bad}"


def test_reltol_report():
    """The same arc at reltol 1e-6 against ngspice's default 1e-3, written to reports/reltol.md."""
    from checks import reltol
    assert reltol.main() == 0
    from driverows import ROOT
    assert "| delay after input rise |" in (ROOT / "reports" / "reltol.md").read_text()


# ---- the characterisation itself: models, pool, leakage, energy windows ----
SAMPLE = [("drvhv_inv_1", [(1, 3), (6, 6)]), ("drvhv_nand2_1", [(3, 0)]), ("drvhv_mux2_1", [(0, 6)])]


@pytest.mark.parametrize("corner", CORNERS)
def test_model_subset_gives_the_tables_of_the_full_library(corner):
    """The run-time cut of the kit's model library against the whole library, on a sample of
    arcs and points at each CI corner: the same measured values."""
    from driverows.characterise.combinational import run_arc
    from driverows.characterise.runner import netlist
    for cell, points in SAMPLE:
        arc = arcs(registry.load(cell).CELL)[0]
        sl, ld = runner.axes(runner.drive(cell))
        pts = [(i, j, sl[i], ld[j]) for i, j in points]
        cut = run_arc(cell, corner, arc, netlist(cell), {}, points=pts)["values"]
        full = run_arc(cell, corner, arc, netlist(cell), {"full_models": True}, points=pts)["values"]
        for ij in cut:
            for key in ("d_in_rise", "d_in_fall", "s_in_rise", "s_in_fall", "q_in_rise", "q_in_fall"):
                assert f"{cut[ij][key]:.6g}" == f"{full[ij][key]:.6g}", (cell, corner, ij, key)


def test_model_comparison_can_fail():
    """The comparison above tells corners apart: tt models against the full library at ss differ."""
    from driverows.characterise import models
    assert models.subset("tt", runner.CACHE).read_text() != models.subset("ss", runner.CACHE).read_text()
    from driverows.characterise.combinational import run_arc
    from driverows.characterise.runner import netlist
    arc = arcs(registry.load("drvhv_inv_1").CELL)[0]
    sl, ld = runner.axes(1)
    pt = [(1, 3, sl[1], ld[3])]
    tt = run_arc("drvhv_inv_1", "tt_025C_3v30", arc, netlist("drvhv_inv_1"), {}, points=pt)["values"][(1, 3)]
    ss = run_arc("drvhv_inv_1", "ss_100C_3v30", arc, netlist("drvhv_inv_1"), {"full_models": True},
                 points=pt)["values"][(1, 3)]
    assert f"{tt['d_in_rise']:.6g}" != f"{ss['d_in_rise']:.6g}"


def test_at_most_jobs_simulators_ran_at_once(char_results):
    from driverows import jobs
    pool = runner.pool()
    assert pool.workers == jobs() and 1 <= pool.most_active <= jobs()


def test_no_state_of_any_cell_leaks_more_than_1_nA(char_results):
    """The bound is stated at tt (ss at 100 C leaks more by nature)."""
    corner = "tt_025C_3v30"
    vdd = runner.corner(corner)["vdd"]
    when = lambda st: " & ".join(p if v else f"!{p}" for p, v in st.items())  # noqa: E731
    bad = libcheck.leak_problems({r["cell"]: [(when(st), nw) for st, nw in r["leakage"]]
                                  for r in char_results[corner] if r.get("leakage")}, vdd)
    assert not bad, bad


def test_every_logic_cell_meets_its_3v3_rows_in_the_tt_liberty(char_results):
    """Each logic cell's spec rows at 3.3 V against the tt Liberty (make corners holds the 5 V
    rows to the tt 5 V files the same way): leakage_3v3_na in every state, and the main arc at
    the Monte Carlo point inside mc_delay_3v3_ns. Damage: inv_1's delay row with its max below
    the table's figure, and its leakage row at 0.001 nA, are both listed."""
    from checks import libcheck
    got = {**parse(lib_path("tt_025C_3v30")), **parse(lib_path("tt_025C_3v30_lv1v80"))}
    caps = libcheck.tt_input_caps()
    assert not libcheck.supply_rows(got, "3v3", 3.3, caps)
    cell = "drvhv_inv_1"
    d = libcheck.main_arc_delay(got, cell, caps[cell])
    spec = yaml.safe_load((DESIGN_DIR / f"{cell}.yaml").read_text())["spec"]
    damaged = dict(spec, mc_delay_3v3_ns={"min": 0, "max": round(0.9 * d, 4)}, leakage_3v3_na={"max": 0.001})
    bad = libcheck.supply_rows({cell: got[cell]}, "3v3", 3.3, caps, spec={cell: damaged})
    assert len(bad) == 2 and "leaks" in bad[0] and "main arc" in bad[1], bad


def test_leakage_check_catches_a_leaky_latch(tmp_path):
    """Damage: a copy of the latch's netlist with a 1 GOhm path from VPWR to VGND inside the
    cell (3.3 nA) breaks the 1 nA bound in every state."""
    from driverows.characterise.combinational import run_static
    from driverows.characterise.runner import netlist
    from driverows.characterise.sequential import leakage_stimuli
    cell = "drvhv_dlxtp_1"
    meta = registry.load(cell).CELL
    text = Path(netlist(cell)).read_text()
    head = next(line for line in text.splitlines() if line.lower().startswith(".subckt"))
    damaged = tmp_path / f"{cell}.sim.spice"
    damaged.write_text(text.replace(head, head + "\nR_damage VPWR VGND 1G", 1))
    vdd = runner.corner("tt_025C_3v30")["vdd"]
    _, leak = run_static(cell, "tt_025C_3v30", str(damaged), {}, {}, list(meta["inputs"]),
                         leakage_stimuli("latch", list(meta["inputs"]), vdd))
    assert min(nw for _, nw in leak) / 3.3 > 1.0, leak


@pytest.mark.parametrize("corner", CORNERS)
def test_supply_energy_of_an_output_rise_never_falls_as_load_rises(corner, char_results):
    """What the supply delivers for an output rise (internal energy + C*V^2) grows with the load
    at every input transition; an energy window closing on a still-moving output loses most at
    the largest loads and breaks this. (Internal energy alone may fall with load at slow inputs:
    a heavier output moves later, so less short-circuit current flows; both runners also check
    that every window closes after its output has settled.)"""
    vdd = runner.corner(corner)["vdd"]
    lib = parse(lib_path(corner))
    bad = []
    for cell, data in lib.items():
        for (out, rel, kind), tab in data.get("power", {}).items():
            if kind != "rise_power":
                continue
            for i, row in enumerate(tab["values"]):
                total = [e + c * vdd * vdd for e, c in zip(row, tab["loads"])]
                if any(b < a for a, b in zip(total, total[1:])):
                    bad.append((cell, rel, i, total))
    assert not bad, bad[:3]


ENERGY_WINDOW_RUN = """
import sys
from driverows import DriverowsError, registry
from driverows.characterise import runner
from driverows.characterise.combinational import arcs, timing_senses, run_arc
arc = arcs(registry.load("drvhv_inv_1").CELL)[0]
sl, ld = runner.axes(1)
try:
    run_arc("drvhv_inv_1", "tt_025C_3v30", arc, sys.argv[1], {}, points=[(6, 6, sl[6], ld[6])])
except DriverowsError as exc:
    print(f"error: {exc}")
    sys.exit(3)
print("table made")
"""


def test_energy_window_check_catches_a_short_window(tmp_path):
    """Damage (tests/faults/energy_window_6ns.patch, on a copy of the tree): inputs held 6 ns
    instead of 20 ns; the output has not settled at the slowest point when the window closes,
    and the run refuses to make a table. The unpatched copy makes it."""
    from driverows.characterise.runner import netlist
    from test_06b_faults import run_in_copy, tree_copy
    net = netlist("drvhv_inv_1")
    parts = ("driverows", "char", "design", "tech")
    good = run_in_copy(tree_copy(tmp_path / "good", parts), ENERGY_WINDOW_RUN, net)
    assert good.returncode == 0 and "table made" in good.stdout, good.stdout + good.stderr[-2000:]
    bad = run_in_copy(tree_copy(tmp_path / "bad", parts, "energy_window_6ns.patch"), ENERGY_WINDOW_RUN, net)
    assert bad.returncode == 3 and "not settled inside its energy window" in bad.stdout, \
        bad.stdout + bad.stderr[-2000:]


@pytest.mark.parametrize("corner", runner.CI_LOGIC_CORNERS)
def test_liberty_policy_ties_dont_use_and_process(corner):
    """Ties carry max_capacitance / max_transition (from their measured output resistance), tap,
    fill and decap are dont_use, and the operating conditions' process index matches the corner;
    a copy with one tie's limits and one decap's dont_use deleted and the process set to 1 breaks
    all three (the damaged copy of this check)."""
    text = lib_path(corner).read_text()
    model = runner.corner(corner)["model"]
    assert libcheck.policy(text, model) == []
    tie = re.search(r"\n  cell \(drvhv_tiehi\) \{.*?\n  \}", text, re.S).group(0)
    bad = text.replace(tie, re.sub(r"\n\s*max_capacitance : [^;]*;", "", tie)).replace("    dont_use : true;\n", "", 1)
    bad = re.sub(r"process : [0-9.]+;", "process : 1;", bad) if model != "tt" else \
        bad.replace("process : 1;", "process : 1.5;")
    problems = libcheck.policy(bad, model)
    assert any("max_capacitance" in p for p in problems) and any("dont_use" in p for p in problems) and \
        any("process" in p for p in problems), problems


def test_corner_check_catches_a_leaky_cell_in_a_5v_file(tmp_path):
    """`make corners` runs checks.libcheck.check_files on the committed ff and 5 V files. Damage:
    a copy of the tt 5 V file with inv_1's leakage 10^4 times larger (50 nA and more) is listed,
    by the library bound (each state) and by the cell's leakage_5v0_na row; the copy's every
    other check stays quiet."""
    from checks import libcheck
    text = lib_path("tt_025C_5v00").read_text()
    head, rest = text.split("  cell (drvhv_inv_1) {", 1)
    body, tail = rest.split("\n  cell (", 1)
    body = re.sub(r"(leakage_power \(\) \{ when : \"[^\"]*\"; value : )([0-9.eE+-]+)",
                  lambda m: f"{m.group(1)}{float(m.group(2)) * 1e4:.6g}", body)
    (tmp_path / lib_path("tt_025C_5v00").name).write_text(head + "  cell (drvhv_inv_1) {" + body + "\n  cell (" + tail)
    problems = libcheck.check_files(["tt_025C_5v00"], lib_dir=tmp_path)
    assert problems and all("drvhv_inv_1" in p for p in problems), problems
    assert len([p for p in problems if "spec max" in p]) == 1, problems


def test_function_evaluator_gives_the_parity_of_a_three_input_xor():
    """The arc finder's evaluator reads ^ as exclusive or over any number of terms (fa_1's SUM):
    the translation to Python's '!=' chained A^B^CIN into (A != B) and (B != CIN), which is 0 at
    A = B = CIN = 1 (a damaged copy of the evaluator gives that wrong answer)."""
    import itertools
    from driverows.characterise.combinational import evaluate
    for a, b, c in itertools.product((0, 1), repeat=3):
        assert evaluate("A^B^CIN", {"A": a, "B": b, "CIN": c}) == (a + b + c) % 2
        assert evaluate("!(A^B)", {"A": a, "B": b}) == 1 - (a ^ b)
    chained = "A^B^CIN".replace("^", " != ")
    assert int(eval(chained, {"__builtins__": {}}, {"A": True, "B": True, "CIN": True})) == 0
