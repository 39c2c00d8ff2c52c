"""Level shifters: the four cells, their split-supply Liberty, both edges within
1.5x of each other, the lowest LVPWR the up-shifters switch at, and the oxide check over every
simulation of them (its damage is in test_06_damage). DRC, LVS, margin and the extracted
function check at tt and ss (VPWR 3.3 V, LVPWR 1.8 V) run on them as on every cell (test_05)."""
import re

import pytest
import yaml

from checks import libcheck, oxide, spec_rows
from driverows import DESIGN_DIR, ROOT, registry
from driverows.characterise import runner
from driverows.characterise.liberty import lib_path, parse
from driverows.views import SHIFTER_POINTS, shifter_edges

SHIFTERS = ["drvhv_lsup_1", "drvhv_lsup_4", "drvhv_lsdn_1", "drvhv_lsdn_4"]


def test_the_four_shifters_are_registered_with_their_domains():
    assert set(SHIFTERS) <= set(registry.cell_names())
    assert set(oxide.shifters()) == set(SHIFTERS)
    for cell in SHIFTERS:
        meta = registry.load(cell).CELL
        assert meta["pins"]["LVPWR"] == "POWER"
        up = cell.startswith("drvhv_lsup")
        assert meta["level_shifter"] == ({"type": "LH", "input": "LVPWR", "output": "VPWR"} if up else
                                         {"type": "HL", "input": "VPWR", "output": "LVPWR"})


@pytest.mark.parametrize("corner", runner.CI_SHIFTER_CORNERS)
def test_split_supply_liberty(corner):
    """voltage_map LVPWR, pg_pin LVPWR, is_level_shifter / level_shifter_type, each pin related
    to its own domain's supply with that domain's voltage range; the file holds the shifters only."""
    text = lib_path(corner).read_text()
    assert f"voltage_map (LVPWR, {runner.corner(corner)['lvpwr']:g});" in text
    cells = parse(lib_path(corner))
    assert set(cells) == set(SHIFTERS)
    for cell in SHIFTERS:
        ls = registry.load(cell).CELL["level_shifter"]
        body = re.search(rf"\n  cell \({cell}\) \{{(.*?)\n  \}}", text, re.S).group(1)
        assert "is_level_shifter : true;" in body and f"level_shifter_type : {ls['type']};" in body
        assert 'pg_pin (LVPWR) { pg_type : primary_power; voltage_name : "LVPWR"; }' in body
        pin_a = re.search(r"pin \(A\) \{(.*?)\n    \}", body, re.S).group(1)
        pin_x = re.search(r"pin \(X\) \{(.*?)\n    \}", body, re.S).group(1)
        assert f"related_power_pin : {ls['input']};" in pin_a and "input_voltage_range" in pin_a
        assert "level_shifter_data_pin : true;" in pin_a
        assert f"related_power_pin : {ls['output']};" in pin_x and "output_voltage_range" in pin_x
        assert re.search(r"related_pg_pin : LVPWR;", body)


@pytest.mark.parametrize("corner", runner.CI_SHIFTER_CORNERS)
def test_shifters_are_dont_use_and_the_policy_catches_one_that_is_not(corner):
    """Synthesis must never take a level shifter for a buffer (its function is X = A)."""
    text = lib_path(corner).read_text()
    assert libcheck.policy(text, runner.corner(corner)["model"]) == []
    bad = text.replace("    dont_use : true;\n", "", 1)
    assert any("level shifter cell not dont_use" in p for p in libcheck.policy(bad, runner.corner(corner)["model"]))


@pytest.mark.parametrize("corner", runner.CI_SHIFTER_CORNERS)
def test_yosys_reads_the_split_supply_liberty(corner):
    res = libcheck.yosys_check(lib_path(corner))
    assert res["read_code"] == 0 and "Warning" not in res["read_log"], res["read_log"][-2000:]


@pytest.mark.parametrize("corner", runner.CI_SHIFTER_CORNERS)
@pytest.mark.parametrize("cell", SHIFTERS)
def test_edges_within_the_stated_ratio(cell, corner):
    spec = yaml.safe_load((DESIGN_DIR / f"{cell}.yaml").read_text())["spec"]
    lib = parse(lib_path(corner))
    edges = {pt: shifter_edges(cell, lib, pt) for pt in SHIFTER_POINTS}
    problems = spec_rows.shifter_edge_ratio(cell, corner, edges, spec)
    assert not problems, problems


@pytest.mark.parametrize("cell", ["drvhv_lsup_1", "drvhv_lsup_4"])
def test_up_shifter_switches_at_the_core_ss_supply(cell):
    """The lowest LVPWR at which the up-shifter still switches at ss is below its spec's max
    (itself below the 1.8 V core's ss supply, 1.62 V), and the datasheet quotes it."""
    from driverows.characterise.shifter import min_lvpwr
    ss = runner.CI_SHIFTER_CORNERS[1]
    lowest, _ = min_lvpwr(cell, ss, runner.netlist(cell))
    spec = yaml.safe_load((DESIGN_DIR / f"{cell}.yaml").read_text())["spec"]
    problems = spec_rows.shifter_min_lvpwr(cell, lowest, spec)
    assert not problems, problems
    assert spec["min_lvpwr_ss_v"]["max"] < 1.62
    assert f"**{lowest:.2f} V**" in (DESIGN_DIR / f"{cell}.md").read_text()


def test_no_device_over_its_rating_in_any_simulation(function_results, char_results):
    """Every device of every cell in the extracted function check (tt, ss), and of every level
    shifter in its characterisation, stays within its kit rating; reports/oxide.md lists the
    shifters' largest values."""
    rows, bad = [], []
    for r in function_results:
        for corner, c in r["corners"].items():
            bad += oxide.violations(c["stress"], f"{r['cell']} function {corner}: ")
            if r["cell"] in SHIFTERS:
                rows.append((r["cell"], f"function {corner}", c["supplies"], c["stress"]))
    for cname in runner.CI_SHIFTER_CORNERS:
        c = runner.corner(cname)
        for res in char_results[cname]:
            for arc in res["arcs"]:
                assert arc["stress"], f"{res['cell']} {cname}: characterisation recorded no stress"
                bad += oxide.violations(arc["stress"], f"{res['cell']} {cname}: ")
                rows.append((res["cell"], f"characterisation {cname}", (c["vdd"], c["lvpwr"]), arc["stress"]))
    assert {r[0] for r in rows} == set(SHIFTERS)
    oxide.write_report(sorted(rows, key=lambda r: (r[0], r[1])), ROOT / "reports" / "oxide.md")
    assert not bad, "\n".join(bad)
