"""A block this project did not write: ORFS's own gcd RTL (used where it lies under
$FLOW_HOME), hierarchical (OPENROAD_HIERARCHICAL=1, as ORFS's gcd configs), synthesised onto
our Liberty and routed on our platform (`make block DESIGN=gcd`), with counter8's sign-off:
three DRC decks, latch-up taps, antennas, LVS of the hierarchical netlist, margin, a random gate-level
simulation against Euclid's algorithm, setup and hold with parasitics at the spec's corners, decaps
in the rows (reports/block_gcd.md)."""
import re
import shutil


from conftest import ROOT


def test_gcd_drc_clean_in_all_three_decks(gcd):
    from checks import drc
    assert not drc.failures(gcd["drc"])
    assert {r["check"]: r["count"] for r in gcd["drc"]} == {"magic": 0, "mr": 0, "lydrc": 0}


def test_gcd_every_diffusion_within_latchup_of_a_tap(gcd):
    """checks.taps.problems, as for counter8: no far diffusion, taps of both kinds, no run between
    taps over twice latchup.2."""
    from checks import taps
    problems = taps.problems(gcd["taps"])
    assert not problems, problems[:5]


def test_gcd_antennas_clean_by_openroad_and_by_our_check(gcd):
    from checks import block
    bad = block.antenna_problems(gcd["antenna"])
    assert not bad, bad[:5]


def test_gcd_hierarchical_lvs_matches(gcd):
    assert gcd["lvs"]["ok"] and gcd["lvs"]["submodules"], gcd["lvs"]["tail"]


GCD_LVS_RUN = """
import sys
from pathlib import Path
from checks import block
work = Path(sys.argv[1])
res = block.block_lvs("gcd", work, sys.argv[2])
print("LVS", "match" if res["ok"] else "MISMATCH", "submodules", len(res["submodules"]))
print("netgen compared and found", "no match" if "Netlists do not match." in Path(res["report"]).read_text() else "-")
print(res["tail"][-600:])
"""


def test_gcd_lvs_fails_without_supply_ports(gcd, tmp_path):
    """Damage (tests/faults/block_lvs_no_supply_ports.patch, on a copy of the tree): block_lvs
    compares the hierarchical netlist as OpenROAD writes it (submodule supplies on local wires)
    and must report a mismatch; the unpatched copy, on the same GDS and netlist, matches."""
    from checks import block
    from test_06b_faults import run_in_copy, tree_copy
    gds = block.results("gcd") / "6_final.gds"
    (tmp_path / "pwr").mkdir()
    net = block.power_netlist("gcd", tmp_path / "pwr")
    parts = ("driverows", "checks", "design", "tech", "char")
    out = {}
    for name, patch in (("good", None), ("bad", "block_lvs_no_supply_ports.patch")):
        copy = tree_copy(tmp_path / name, parts, patch)
        # the routed block the copy's block.results("gcd") reads, copied (not linked) into it
        (copy / gds.relative_to(ROOT)).parent.mkdir(parents=True)
        shutil.copy2(gds, copy / gds.relative_to(ROOT))
        (copy / "work").mkdir()
        out[name] = run_in_copy(copy, GCD_LVS_RUN, copy / "work", net)
        assert out[name].returncode == 0, out[name].stdout + out[name].stderr[-2000:]
    good = re.search(r"^LVS match submodules (\d+)$", out["good"].stdout, re.M)
    assert good and int(good.group(1)) >= 1, out["good"].stdout
    # a mismatch netgen found by comparing, not a run that ended early
    assert re.search(r"^LVS MISMATCH submodules 0\nnetgen compared and found no match$", out["bad"].stdout, re.M), \
        out["bad"].stdout


def test_gcd_margin_checker_empty(gcd):
    from checks import margin
    assert not margin.failing(gcd["margin"]), margin.failing(gcd["margin"])[:5]


def test_gcd_gate_level_simulation_passes(gcd):
    from checks import block
    assert gcd["gls"]["ok"] and gcd["gls"]["checks"] == block.GLS_CHECKS["gcd"], gcd["gls"]["log"]


def test_gcd_meets_its_clock_and_hold_checks_with_parasitics(gcd):
    """checks.block.sta_problems: setup slack above 0 ns with parasitics and fmax with parasitics
    below the ideal-wire one at tt (nom RC) and ss (max RC); hold slack above 0 ns with
    parasitics at tt (nom RC) and ff (min RC)."""
    from checks import block
    assert tuple(gcd["sta_spef"]) == ("tt_025C_3v30", "ss_100C_3v30")
    assert tuple(gcd["hold"]) == ("tt_025C_3v30", "ff_n40C_3v30")
    assert {c: rc for c, (rc, _) in gcd["rc"].items()} == {"tt_025C_3v30": "nom", "ss_100C_3v30": "max",
                                                           "ff_n40C_3v30": "min"}
    bad = block.sta_problems(gcd["sta"], gcd["sta_spef"], gcd["hold"])
    assert not bad, bad


def test_gcd_rows_hold_decaps(gcd):
    """The platform's filler put decaps of both sizes in gcd's rows (gcd's RTL has none): all
    of them the filler's, and in the LVS that matched."""
    dc = gcd["decaps"]
    assert set(dc) == {"drvhv_decap_4", "drvhv_decap_8"} and all(n == f >= 1 for n, f in dc.values()), dc
    assert gcd["lvs"]["ok"]


def test_gcd_is_smaller_than_before_the_third_release(gcd):
    """At the same clock, gcd uses fewer logic cells and less cell area than before
    the third-release cells (checks.block.GCD_BEFORE); it uses the plain flop and the adders."""
    from checks import block
    area, cells = block.report_figures(block.report_path("gcd"))
    bad = block.smaller_than_before(area, cells)
    assert not bad, bad
    assert gcd["usage"]["drvhv_dfxtp_1"] and gcd["usage"]["drvhv_fa_1"] and gcd["usage"]["drvhv_ha_1"]
