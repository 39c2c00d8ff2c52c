"""Characterisation and Liberty: tt and ss regenerated and equal to the committed files,
OpenSTA and Yosys accept them, one arc per cell re-simulated within 10 %, bad input errors."""
import pytest

from checks import libcheck
from conftest import CASES
from driverows import DriverowsError, char, registry
from driverows.liberty import lib_path, liberty_text, same_at

CORNERS = char.CI_CORNERS
TIMED = [c for c in registry.cell_names() if registry.load(c).CELL.get("inputs")]   # ties/decaps: no arcs


def test_cell_without_spec_is_one_error():
    with pytest.raises(DriverowsError, match="has no spec YAML"):
        char.spec("drvhv_nospec_1")


def test_spec_with_min_above_max_is_one_error():
    with pytest.raises(DriverowsError, match="out of order"):
        char.spec("drvhv_inv_1", CASES / "spec_min_gt_max.yaml")


def test_missing_corner_is_one_error():
    with pytest.raises(DriverowsError, match="unknown corner 'tt_025C_9v99'"):
        char.corner("tt_025C_9v99")


def test_arcs_and_unateness():
    assert char.arcs(registry.load("drvhv_inv_1").CELL) == [("A", "Y", "negative_unate", {})]
    assert char.arcs(registry.load("drvhv_buf_2").CELL) == [("A", "X", "positive_unate", {})]
    senses = {a[0]: a[2] for a in char.arcs(registry.load("drvhv_mux2_1").CELL)}
    assert senses == {"A0": "positive_unate", "A1": "positive_unate", "S": "non_unate"}


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_equals_regenerated(corner, char_results):
    committed = lib_path(corner).read_text()
    fresh = liberty_text(corner, char_results[corner])
    assert same_at(committed, fresh, 3), f"{lib_path(corner).name} differs from a fresh run (3 significant digits)"


@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_area_equals_lef(corner):
    from driverows.lef import read_cell_shapes
    from driverows.build import cell_gds
    cells = libcheck.parse(lib_path(corner))
    for cell in registry.cell_names():
        (x0, y0), (x1, y1) = read_cell_shapes(cell_gds(cell), cell)["boundary"]
        assert abs(cells[cell]["area"] - (x1 - x0) * (y1 - y0)) < 1e-3, cell


@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_reads_without_warning_and_times_every_cell(corner):
    res = libcheck.sta_check(lib_path(corner))
    assert res["code"] == 0 and not res["warnings"], "\n".join(res["warnings"]) or res["log"][-2000:]
    assert all(res["paths"].values()), [c for c, ok in res["paths"].items() if not ok]


@pytest.mark.parametrize("corner", CORNERS)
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
    lib = libcheck.parse(lib_path("tt_025C_3v30"))
    for key, (table, sim, err) in libcheck.recheck("tt_025C_3v30", cell, lib).items():
        assert err <= libcheck.TOLERANCE, f"{cell} {key}: table {table} ns vs simulated {sim:.4g} ns"


def test_reltol_report():
    """The same arc at reltol 1e-6 against ngspice's default 1e-3, written to reports/reltol.md."""
    from checks import reltol
    assert reltol.main() == 0
    from driverows import ROOT
    assert "| delay after input rise |" in (ROOT / "reports" / "reltol.md").read_text()
