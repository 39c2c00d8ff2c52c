"""A block this project did not write: ORFS's own gcd RTL (used where it lies under
$FLOW_HOME), hierarchical (OPENROAD_HIERARCHICAL=1, as ORFS's gcd configs), synthesised onto
our Liberty and routed on our platform (`make block DESIGN=gcd`), with counter8's sign-off:
three DRC decks, latch-up taps, antennas, LVS of the hierarchical netlist, margin, a random gate-level
simulation against Euclid's algorithm, STA with parasitics at tt and ss (reports/block_gcd.md)."""
import re
import shutil


from conftest import ROOT


def test_gcd_drc_clean_in_all_three_decks(gcd):
    assert {r["check"]: r["count"] for r in gcd["drc"]} == {"magic": 0, "mr": 0, "lydrc": 0}


def test_gcd_every_diffusion_within_latchup_of_a_tap(gcd):
    assert not gcd["taps"]["far"], gcd["taps"]["far"][:5]


def test_gcd_antennas_clean_by_openroad_and_by_our_check(gcd):
    a = gcd["antenna"]
    assert a["openroad"] == 0 and not a["violations"], (a["openroad"], a["violations"][:5])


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
    assert not gcd["margin"]["a"] and not gcd["margin"]["b"]


def test_gcd_gate_level_simulation_passes(gcd):
    assert gcd["gls"]["ok"] and gcd["gls"]["checks"] >= 20, gcd["gls"]["log"]


def test_gcd_meets_its_clock_with_parasitics_at_tt_and_ss(gcd):
    for corner, s in gcd["sta_spef"].items():
        assert s["slack"] > 0, f"{corner}: worst setup slack {s['slack']:.3f} ns with parasitics"
        assert s["fmax_mhz"] < gcd["sta"][corner]["fmax_mhz"], corner


def test_gcd_is_smaller_than_before_the_third_release(gcd):
    """At the same clock, gcd uses fewer logic cells and less cell area than before
    the third-release cells (checks.block.GCD_BEFORE); it uses the plain flop and the adders."""
    from checks import block
    area, cells = block.report_figures(block.report_path("gcd"))
    assert cells < block.GCD_BEFORE["logic_cells"] and area < block.GCD_BEFORE["area_um2"], (cells, area)
    assert gcd["usage"]["drvhv_dfxtp_1"] and gcd["usage"]["drvhv_fa_1"] and gcd["usage"]["drvhv_ha_1"]
