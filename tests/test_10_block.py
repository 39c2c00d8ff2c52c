"""The routed block on our own platform (issue: a routed block that uses every cell): the
platform's generated files match the rule table, and counter8 through OpenROAD-flow-scripts
is clean in the three DRC decks, LVS, the margin checker and gate-level simulation, uses
every cell, and meets its clock at tt and ss (reports/block.md)."""

import pytest


def test_platform_files_are_what_the_rule_table_gives(row):
    from driverows import platform
    for name, text in (("drvhv.tlef", platform.tlef_text(row)), ("make_tracks.tcl", platform.tracks_text(row)),
                       ("tapcell.tcl", platform.tapcell_text(row)), ("setRC.tcl", platform.setrc_text(row))):
        assert (platform.PLATFORM_DIR / name).read_text() == text, f"{name}: run `make platform`"


def test_block_drc_clean_in_all_three_decks(block_results):
    from checks import drc
    assert not drc.failures(block_results["drc"])
    assert {r["check"]: r["count"] for r in block_results["drc"]} == {"magic": 0, "mr": 0, "lydrc": 0}


def test_block_every_diffusion_within_latchup_of_a_tap(block_results):
    """checks.taps.problems: no diffusion beyond latchup.2 from a tap of its kind in its row,
    taps of both kinds, no run between taps over twice latchup.2."""
    from checks import taps
    problems = taps.problems(block_results["taps"])
    assert not problems, problems[:5]


def test_tap_check_catches_a_tap_removed_from_the_routed_block(block_results, tmp_path):
    """Damage: the routed block with the taps of its fullest row deleted."""
    from checks import block, taps
    gds = block.results("counter8") / "6_final.gds"
    bad = taps.tap_distances(taps.remove_tap(gds, tmp_path / "no_tap.gds"), "counter8")
    assert bad["far"] and max(bad["worst"].values()) > bad["limit"], bad["worst"]


def test_block_antennas_clean_by_openroad_and_by_our_check(block_results):
    from checks import block
    bad = block.antenna_problems(block_results["antenna"])
    assert not bad, bad[:5]


def test_antenna_check_catches_a_long_route_onto_a_gate(tmp_path):
    """Damage: a 1 mm met2 route onto drvhv_inv_1's input, no diode; 0.1 mm passes."""
    from checks import antenna
    bad = antenna.check_antennas(antenna.long_wire_on_a_gate(tmp_path / "long.gds"), "antenna_damage")
    ok = antenna.check_antennas(antenna.long_wire_on_a_gate(tmp_path / "short.gds", length_um=100), "antenna_damage")
    assert bad["steps"]["met2"] and not bad["steps"]["met1"] and not ok["violations"], (bad["steps"], ok["steps"])


def test_repair_antennas_places_the_library_diode(tmp_path):
    """A net that breaks the antenna rule gets drvhv_diode_2 from repair_antennas -diode_only and
    then passes check_antennas. Damage: the same LEFs with the diode's CLASS CORE ANTENNACELL
    made CLASS CORE: no diode is found and the violation stays."""
    from checks import antenna
    from driverows import DESIGN_DIR
    good = antenna.repair_with_diode(tmp_path / "good")
    assert good == {"before": 1, "diodes": 1, "after": 0}, good
    lefs = []
    for p in sorted(DESIGN_DIR.glob("drvhv_*.lef")):
        text = p.read_text().replace("CLASS CORE ANTENNACELL ;", "CLASS CORE ;")
        (tmp_path / p.name).write_text(text)
        lefs.append(tmp_path / p.name)
    bad = antenna.repair_with_diode(tmp_path / "bad", lefs)
    assert bad["before"] == 1 and bad["diodes"] == 0 and bad["after"] == 1, bad


def test_block_lvs_matches(block_results):
    assert block_results["lvs"]["ok"], block_results["lvs"]["tail"]


def test_block_margin_checker_empty(block_results):
    from checks import margin
    assert not margin.failing(block_results["margin"]), margin.failing(block_results["margin"])[:5]


def test_block_gate_level_simulation_passes(block_results):
    assert block_results["gls"]["ok"], block_results["gls"]["log"]


def test_block_uses_every_cell(block_results):
    from checks import block
    missing = block.unused_cells(block_results["usage"])
    assert not missing, missing


def test_block_meets_its_clock_at_tt_and_ss(block_results):
    """checks.block.sta_problems, term slack: above 0 ns with parasitics at tt and ss."""
    from checks import block
    assert set(block_results["sta_spef"]) == {"tt_025C_3v30", "ss_100C_3v30"}
    bad = [text for _, term, text in block.sta_problems(block_results["sta"], block_results["sta_spef"])
           if term == "slack"]
    assert not bad, bad


def test_block_parasitics_slow_the_block(block_results):
    """The SPEF carries real wire load: fmax with OpenRCX parasitics is below the ideal-wire one
    (checks.block.sta_problems, term fmax)."""
    from checks import block
    bad = [text for _, term, text in block.sta_problems(block_results["sta"], block_results["sta_spef"])
           if term == "fmax"]
    assert not bad, bad


def test_block_flops_form_one_scan_chain(block_results):
    """Scan insertion (platform/drvhv/scan_replace.tcl, scan_chain.tcl): the counter's eight flops
    are drvhv_sdfrtp_1 on one chain, the kept drvhv_dfrtp_1 stays plain; the gate-level
    simulation shifts a pattern through the chain (CHECK scan_load, scan_shift)."""
    sc = block_results["scan"]
    assert not sc["problems"] and len(sc["chains"]) == 1 and len(sc["chains"][0]) == 8, sc
    assert block_results["usage"]["drvhv_sdfrtp_1"] == 8 and block_results["usage"]["drvhv_dfrtp_1"] == 1
    assert "CHECK scan_shift 10 PASS" in block_results["gls"]["log"], block_results["gls"]["log"]


def test_scan_chain_tracer_sees_a_broken_chain(block_results, tmp_path):
    """Damage: one flop's scan-in rewired to its own output makes a loop the tracer lists, and
    splits the chain in two."""
    import re
    from checks import block
    text = (block.results("counter8") / "6_final.v").read_text()
    m = re.search(r"drvhv_sdfrtp_1 (\S+)\s*\((.*?)\);", text, re.S)
    q = re.search(r"\.Q\(([^()]*?)\)", m.group(2)).group(1)
    damaged = text.replace(m.group(0), re.sub(r"\.SCD\([^()]*?\)", lambda _: f".SCD({q})", m.group(0)))
    (tmp_path / "d.v").write_text(damaged)
    sc = block.scan_chains(tmp_path / "d.v")
    assert sc["problems"] and len(sc["chains"]) != 1, sc


def _first_usage_row(text, new):
    """`text` with its first cell-usage row replaced by new(row)."""
    import re
    m = re.search(r"^\| drvhv_\w+ \| \d+ \|$", text, re.M)
    return text[:m.start()] + new(m.group(0)) + text[m.end():]


GCD_REPORT_DAMAGE = {
    "missing": None,
    "empty": lambda t: "",
    "area line deleted": lambda t: t.replace("cell area ", "cell size "),
    "area not a number": lambda t: t.replace(" µm², ", ".5.1 µm², ", 1),
    "one usage count garbled": lambda t: _first_usage_row(t, lambda r: r[:-2] + "x |"),
    "one usage row without its bar": lambda t: _first_usage_row(t, lambda r: r[2:]),
    "usage table header deleted": lambda t: t.replace("| cell | instances |\n", ""),
    "cut after the usage heading": lambda t: t[:t.index("## Cell usage") + len("## Cell usage\n")],
}


@pytest.mark.parametrize("damage", sorted(GCD_REPORT_DAMAGE))
def test_block_report_refuses_a_missing_or_unreadable_gcd_report(damage, tmp_path, monkeypatch):
    """reports/block.md's gcd section is read from reports/block_gcd.md. Damage: a copy of it
    missing, empty, without its area figure, with one cell-usage row garbled among the good
    ones, or with its usage table cut: one DriverowsError naming the file, never a dropped
    section. The undamaged copy gives the committed report's figures."""
    from checks import block
    from driverows import DriverowsError
    real = block.report_path("gcd")
    text = real.read_text()
    copy = tmp_path / "block_gcd.md"
    monkeypatch.setattr(block, "report_path", lambda design: copy if design == "gcd" else real)
    copy.write_text(text)
    area, cells = block.report_figures(real)
    assert block.gcd_comparison()[-1].startswith(f"| now | {cells} | {area:.0f} ("), block.gcd_comparison()
    change = GCD_REPORT_DAMAGE[damage]
    if change is None:
        copy.unlink()
    else:
        assert change(text) != text, damage
        copy.write_text(change(text))
    with pytest.raises(DriverowsError) as err:
        block.gcd_comparison()
    assert str(copy) in str(err.value) and "\n" not in str(err.value), str(err.value)
