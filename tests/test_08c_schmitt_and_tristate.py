"""Schmitt input and tri-state cells: the Schmitt's thresholds at tt and ss inside its
spec windows (a damaged window must fail), its Liberty input_voltage group and transfer-curve
SVG; the tri-state cells' three_state Liberty (three_state_enable / _disable arcs) and their
disabled output, which the extracted function check drives from outside (a damaged copy with the
enable tied on must fail). DRC, LVS, margin and the function check run on them as on every cell."""
import re

import pytest
import yaml

from checks import damage, function, hysteresis
from driverows import DESIGN_DIR, registry
from driverows.characterise import runner
from driverows.characterise.liberty import lib_path, parse
from driverows.views import POINT

SCHMITT = ["drvhv_schmitt_1"]
TRISTATE = ["drvhv_einvp_1", "drvhv_ebufn_2"]


def test_the_cells_are_registered():
    assert set(SCHMITT) == set(hysteresis.schmitt_cells())
    assert {c for c in registry.cell_names() if registry.load(c).CELL.get("three_state")} == set(TRISTATE)


@pytest.mark.parametrize("corner", runner.CI_LOGIC_CORNERS)
@pytest.mark.parametrize("cell", SCHMITT)
def test_schmitt_thresholds_inside_the_spec_and_in_the_liberty(cell, corner):
    th, problems = hysteresis.check(cell, corner)
    assert not problems, problems
    text = lib_path(corner).read_text()
    grp = re.search(rf"input_voltage \({cell}_A\) \{{\s*vil : ([0-9.eE+-]+);\s*vih : ([0-9.eE+-]+);", text)
    assert grp and abs(float(grp.group(1)) - th["vt_minus"]) < 1e-3 and abs(float(grp.group(2)) - th["vt_plus"]) < 1e-3
    assert f"input_voltage : {cell}_A;" in text


def test_a_damaged_threshold_window_fails():
    cell, corner = SCHMITT[0], runner.CI_LOGIC_CORNERS[0]
    spec = yaml.safe_load((DESIGN_DIR / f"{cell}.yaml").read_text())["spec"]
    th, _ = hysteresis.check(cell, corner)
    spec["vt_plus_3v3"] = {"min": round(th["vt_plus"] + 0.1, 3), "max": round(th["vt_plus"] + 0.5, 3)}
    _, problems = hysteresis.check(cell, corner, spec)
    assert any("vt_plus" in p for p in problems)


@pytest.mark.parametrize("cell", SCHMITT)
def test_schmitt_datasheet_shows_its_transfer_curve(cell):
    svg = DESIGN_DIR / f"{cell}.svg"
    assert svg.is_file() and svg.stat().st_size < 100_000 and "<polyline" in svg.read_text()
    assert f"]({cell}.svg)" in (DESIGN_DIR / f"{cell}.md").read_text()


@pytest.mark.parametrize("corner", runner.CI_LOGIC_CORNERS)
@pytest.mark.parametrize("cell", TRISTATE)
def test_tristate_liberty(cell, corner):
    ts = registry.load(cell).CELL["three_state"]
    text = lib_path(corner).read_text()
    body = re.search(rf"\n  cell \({cell}\) \{{(.*?)\n  \}}", text, re.S).group(1)
    assert f'three_state : "{"!" if ts["active"] else ""}{ts["enable"]}";' in body
    got = parse(lib_path(corner))[cell]["three_state"]
    i, j = POINT    # a slow enable ramp or a tiny load may put the output's move before its 50 %
    for ttype in ("three_state_enable", "three_state_disable"):
        tables = got[(ts["output"], ts["enable"], ttype)]
        assert all(abs(v) < 10 for row in tables["cell_rise"] + tables["cell_fall"] for v in row), (cell, ttype)
        assert tables["cell_rise"][i][j] > 0 and tables["cell_fall"][i][j] > 0, (cell, ttype)


def test_a_tristate_with_its_enable_tied_on_fails_the_disabled_check(tmp_path):
    from driverows.build import cell_gds
    from driverows.extract import sim_netlist
    from driverows.netlist import subckt_ports
    cell = "drvhv_einvp_1"
    meta = registry.load(cell).CELL
    net = sim_netlist(cell_gds(cell), cell, tmp_path)
    ok, problems, _ = function.hiz_check(cell, meta, net, subckt_ports(net, cell), "tt", tmp_path)
    assert ok, problems
    bad, n = damage.tie_gate(net, tmp_path / "damaged.sim.spice", "TE", "VPWR")
    assert n >= 1
    ok, problems, _ = function.hiz_check(cell, meta, bad, subckt_ports(bad, cell), "tt", tmp_path)
    assert not ok and problems
