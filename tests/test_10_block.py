"""The routed block on our own platform: the platform's generated files match the rule table,
its filler puts decaps in the rows and its hold repair uses the delay cell, and counter8
through OpenROAD-flow-scripts is clean in the three DRC decks, LVS, the margin checker and
gate-level simulation, uses every cell, meets its clock at tt (nom RC) and ss (max RC) and its
hold checks at tt (nom RC) and ff (min RC), and its report names the commit and the corner and
RC of each figure (reports/block.md)."""
import re
import subprocess

import pytest

from conftest import ROOT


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


def _sta_terms(res, term):
    from checks import block
    return [text for _, t, text in block.sta_problems(res["sta"], res["sta_spef"], res["hold"]) if t == term]


def test_block_meets_its_clock_at_tt_and_ss(block_results):
    """checks.block.sta_problems, term slack: setup slack above 0 ns with parasitics at tt (nom
    RC) and ss (max RC), the spec's setup corners."""
    assert tuple(block_results["sta_spef"]) == ("tt_025C_3v30", "ss_100C_3v30")
    assert {c: block_results["rc"][c][0] for c in block_results["sta_spef"]} == {"tt_025C_3v30": "nom",
                                                                                  "ss_100C_3v30": "max"}
    assert not _sta_terms(block_results, "slack")


def test_block_meets_its_hold_checks_at_tt_and_ff(block_results):
    """checks.block.sta_problems, term hold: hold slack above 0 ns with parasitics at tt (nom RC)
    and ff (min RC), the spec's hold corners."""
    assert tuple(block_results["hold"]) == ("tt_025C_3v30", "ff_n40C_3v30")
    assert {c: block_results["rc"][c][0] for c in block_results["hold"]} == {"tt_025C_3v30": "nom",
                                                                              "ff_n40C_3v30": "min"}
    assert not _sta_terms(block_results, "hold")


def test_block_parasitics_slow_the_block(block_results):
    """The SPEF carries real wire load: fmax with OpenRCX parasitics is below the ideal-wire one
    (checks.block.sta_problems, term fmax)."""
    assert not _sta_terms(block_results, "fmax")


def test_block_rows_hold_decaps(block_results):
    """The platform's filler put decaps of both sizes in the routed rows (besides the RTL's
    kept pair), and they are in the LVS that matched."""
    dc = block_results["decaps"]
    assert set(dc) == {"drvhv_decap_4", "drvhv_decap_8"} and all(f >= 1 for _, f in dc.values()), dc
    assert all(n == f + 1 for n, f in dc.values()), dc        # keep_dc8, keep_dc4 of counter8.v
    assert block_results["usage"]["drvhv_decap_8"] == dc["drvhv_decap_8"][0] and block_results["lvs"]["ok"]


# ---- the platform's filler and hold repair (no block is routed) ------------------------------

def _config():
    text = (ROOT / "platform" / "drvhv" / "config.mk").read_text()
    return dict(re.findall(r"^export (\w+) \??= (.*)$", text, re.M))


def _lef_width(cell):
    from driverows import DESIGN_DIR
    return float(re.search(r"SIZE ([0-9.]+) BY", (DESIGN_DIR / f"{cell}.lef").read_text()).group(1))


def test_platform_fills_rows_with_decaps_first():
    """FILL_CELLS: every decap and fill cell of the library, the decaps first, each kind largest
    first (filler_placement takes the list in order), placed before the detailed router
    (PRE_DETAIL_ROUTE_TCL: fill_rows.tcl runs filler_placement on FILL_CELLS)."""
    from checks import block
    from driverows import registry
    cfg = _config()
    fill = cfg["FILL_CELLS"].split()
    decaps = [c for c in fill if block.DECAP.match(c)]
    assert fill[:len(decaps)] == decaps and decaps, fill
    assert set(fill) == {c for c in registry.cell_names() if re.match(r"drvhv_(decap|fill)_\d+$", c)}, fill
    for part in (decaps, fill[len(decaps):]):
        assert [_lef_width(c) for c in part] == sorted((_lef_width(c) for c in part), reverse=True), part
    assert cfg["PRE_DETAIL_ROUTE_TCL"] == "$(PLATFORM_DIR)/fill_rows.tcl"
    hook = (ROOT / "platform" / "drvhv" / "fill_rows.tcl").read_text()
    assert re.search(rf"^log_cmd filler_placement -prefix {block.FILLER_PREFIX} \$::env\(FILL_CELLS\)$", hook, re.M)


HOLD_TCL = """
foreach lef [concat {{{tlef}}} [lsort [glob {lefs}/drvhv_*.lef]]] {{ read_lef $lef }}
read_liberty {lib}
read_verilog {net}
link_design t
initialize_floorplan -utilization 5 -aspect_ratio 1 -core_space 10 -site drvhv_site
source {platform}/make_tracks.tcl
place_pins -hor_layers met3 -ver_layers met2
set core [[ord::get_db_block] getCoreArea]
foreach inst [[ord::get_db_block] getInsts] {{
  $inst setLocation [$core xMin] [$core yMin]
  $inst setPlacementStatus PLACED
}}
detailed_placement
create_clock -name clk -period {period} [get_ports clk]
set_input_delay 1.0 -clock clk [get_ports d]
set_clock_uncertainty -hold 1.5 [all_clocks]
source {platform}/setRC.tcl
set ::env(HOLD_REPAIR_CELL) drvhv_dlygate4
set ::env(HOLD_REPAIR_MARGIN) {margin}
source {platform}/hold_repair.tcl
puts "RESULT [llength [get_cells -filter ref_name==drvhv_dlygate4 *]] [sta::worst_slack -min]"
"""
# two flops, the second fed straight from the first: its hold check fails by the 1.5 ns uncertainty
HOLD_NET = """module t (clk, d, q);
  input clk, d;
  output q;
  wire a;
  drvhv_dfxtp_1 f1 (.CLK(clk), .D(d), .Q(a));
  drvhv_dfxtp_1 f2 (.CLK(clk), .D(a), .Q(q));
endmodule
"""
HOLD_CASES = {"repaired": (10.0, 0.1), "margin_below_the_violation": (10.0, -5.0), "setup_too_short": (1.2, 0.1)}


@pytest.mark.parametrize("case", sorted(HOLD_CASES))
def test_hold_repair_puts_the_delay_cell_in_front_of_a_hold_endpoint(case, tmp_path):
    """platform/drvhv/hold_repair.tcl on two placed flops whose hold check fails by 1.5 ns:
    delay cells (drvhv_dlygate4, dont_use in its Liberty) go in front of the second flop until
    its hold slack is above the margin. Damage: a margin below the violation repairs nothing
    and the hold slack stays negative; a clock period too short for the delay cell's delay
    (setup) takes the inserted cell out again."""
    from driverows import DESIGN_DIR
    from driverows.characterise.liberty import lib_path
    period, margin = HOLD_CASES[case]
    (tmp_path / "t.v").write_text(HOLD_NET)
    tcl = tmp_path / "hold.tcl"
    tcl.write_text(HOLD_TCL.format(tlef=ROOT / "platform" / "drvhv" / "drvhv.tlef", lefs=DESIGN_DIR,
                                   lib=lib_path("tt_025C_3v30"), net=tmp_path / "t.v", period=period,
                                   margin=margin, platform=ROOT / "platform" / "drvhv"))
    proc = subprocess.run(["openroad", "-no_init", "-exit", str(tcl)], cwd=tmp_path, capture_output=True, text=True,
                          timeout=600, stdin=subprocess.DEVNULL)
    m = re.search(r"^RESULT (\d+) (\S+)$", proc.stdout, re.M)
    assert proc.returncode == 0 and m, proc.stdout[-3000:] + proc.stderr[-2000:]
    cells, slack = int(m.group(1)), float(m.group(2))
    if case == "repaired":
        assert cells >= 1 and slack > margin, (cells, slack)
    else:
        assert cells == 0 and slack < 0, (cells, slack)


def test_block_flops_form_one_scan_chain(block_results):
    """Scan insertion (platform/drvhv/scan_replace.tcl, scan_chain.tcl): the counter's eight flops
    are drvhv_sdfrtp_1 on one chain, the kept drvhv_dfrtp_1 stays plain; the gate-level
    simulation shifts a pattern through the chain (CHECK scan_load, scan_shift)."""
    sc = block_results["scan"]
    assert not sc["problems"] and len(sc["chains"]) == 1 and len(sc["chains"][0]) == 8, sc
    assert block_results["usage"]["drvhv_sdfrtp_1"] == 8 and block_results["usage"]["drvhv_dfrtp_1"] == 1
    assert "CHECK scan_shift 10 PASS" in block_results["gls"]["log"], block_results["gls"]["log"]


def test_scan_chain_tracer_sees_a_broken_chain(block_results, tmp_path):
    """Damage: the scan-in of a flop in the middle of the chain (the placement orders the chain,
    so it is taken from the traced chain, not from the netlist's order) rewired to its own
    output: the chain ends before it, and it and the flops after it, which no chain reaches
    now, are listed as a scan loop."""
    from checks import block
    net = block.results("counter8") / "6_final.v"
    (chain,) = block.scan_chains(net)["chains"]
    k = len(chain) // 2
    mid = chain[k]
    text = net.read_text()
    m = re.search(rf"drvhv_sdfrtp_1 {re.escape(mid)}\s*\((.*?)\);", text, re.S)
    q = re.search(r"\.Q\(([^()]*?)\)", m.group(1)).group(1)
    damaged = text.replace(m.group(0), re.sub(r"\.SCD\([^()]*?\)", lambda _: f".SCD({q})", m.group(0)))
    (tmp_path / "d.v").write_text(damaged)
    sc = block.scan_chains(tmp_path / "d.v")
    assert sc["chains"] == [chain[:k]] and k >= 1, sc
    assert sc["problems"] == [f"{n}: on no chain (a scan loop)" for n in sorted(chain[k:])], sc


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
    "commit line garbled": lambda t: t.replace("from the run at commit", "from the run at"),
}


@pytest.mark.parametrize("damage", sorted(GCD_REPORT_DAMAGE))
def test_block_report_refuses_a_missing_or_unreadable_gcd_report(damage, tmp_path, monkeypatch):
    """reports/block.md's gcd section is read from reports/block_gcd.md. Damage: a copy of it
    missing, empty, without its area figure, with one cell-usage row garbled among the good
    ones, with its usage table cut, or without its commit line: one DriverowsError naming the
    file, never a dropped section. The undamaged copy gives the committed report's figures
    and commit."""
    from checks import block
    from driverows import DriverowsError
    real = block.report_path("gcd")
    text = real.read_text()
    copy = tmp_path / "block_gcd.md"
    monkeypatch.setattr(block, "report_path", lambda design: copy if design == "gcd" else real)
    copy.write_text(text)
    area, cells = block.report_figures(real)
    assert block.gcd_comparison()[-1].startswith(f"| now (commit {block.report_commit(real)}) | {cells} | "
                                                 f"{area:.0f} ("), block.gcd_comparison()
    change = GCD_REPORT_DAMAGE[damage]
    if change is None:
        copy.unlink()
    else:
        assert change(text) != text, damage
        copy.write_text(change(text))
    with pytest.raises(DriverowsError) as err:
        block.gcd_comparison()
    assert str(copy) in str(err.value) and "\n" not in str(err.value), str(err.value)


# ---- the sign-off's extraction and hold timing when a tool fails (a stand-in flow folder) -----

SIGNOFF_PART = """
import sys
from pathlib import Path
from driverows import command
from checks import block, block_spec
flow, work = Path(sys.argv[2]), Path(sys.argv[3])
block.FLOWS["counter8"] = flow
work.mkdir(parents=True, exist_ok=True)
(work / "x.spef").write_text("*SPEF stand-in\\n")
nom = [c.rcx_rules for c in block_spec.corners("counter8") if c.rc == "nom"][0]
parts = {"extract_spef": lambda: block.extract_spef("counter8", nom, work),
         "extract_spef_norules": lambda: block.extract_spef("counter8", work / nom.name, work),
         "sta_hold": lambda: block.sta_hold("counter8", "ff_n40C_3v30", work, work / "x.spef")}
sys.exit(command(lambda argv: print(parts[sys.argv[1]]()) or 0)(None))
"""
PRINTS = "#!/bin/sh\nprintf '{}'\n"
SIGNOFF_PARTS = {
    "extract_spef-openroad_crashes": ("extract_spef", {"openroad": "CRASHES"}, None, (
        "openroad on rcx_nom.tcl (OpenRCX, rules.openrcx.sky130A.nom.calibre) exited 139",)),
    "extract_spef-openroad_silent": ("extract_spef", {"openroad": "SILENT"}, None,
                                     ("openroad on rcx_nom.tcl", "exited 0 with no output", "rcx_nom.log")),
    "extract_spef-openroad_writes_no_spef": ("extract_spef", {"openroad": PRINTS.format("RCX done\\n")}, None,
                                             ("openroad on rcx_nom.tcl", "wrote no", "counter8_nom.spef")),
    "extract_spef-openroad_missing": ("extract_spef", None, "openroad", ("openroad: not found on PATH",)),
    "extract_spef-rules_missing": ("extract_spef_norules", None, None,
                                   ("rules.openrcx.sky130A.nom.calibre missing", "the kit's OpenRCX rules file")),
    "sta_hold-crashes": ("sta_hold", {"sta": "CRASHES"}, None, ("sta on sta_hold_ff_n40C_3v30.tcl exited 139",)),
    "sta_hold-hold_line_missing": ("sta_hold", {"sta": PRINTS.format("UNANNOTATED 0\\n")}, None,
                                   ("no hold slack read", "sta_hold_ff_n40C_3v30.log")),
    "sta_hold-garbled_hold": ("sta_hold", {"sta": PRINTS.format("HOLD 0.5e\\nUNANNOTATED 0\\n")}, None,
                              ("no hold slack read", "'0.5e'")),
    "sta_hold-annotation_missing": ("sta_hold", {"sta": PRINTS.format("HOLD 0.5\\n")}, None,
                                    ("no parasitic annotation count", "sta_hold_ff_n40C_3v30.log")),
}


@pytest.mark.parametrize("case", sorted(SIGNOFF_PARTS), ids=[f"block-{c}" for c in sorted(SIGNOFF_PARTS)])
def test_block_extraction_and_hold_timing_without_their_tool(case, tmp_path):
    """checks.block's OpenRCX extraction (openroad) and hold timing (OpenSTA) on a stand-in flow
    folder, the tool crashing, silent, missing, writing no SPEF, or printing no hold slack, a
    garbled one or no annotation count; the kit's rules file missing (PDK_ROOT an empty folder): exit 2, one line
    naming the tool or file and its log."""
    import test_05e_checks_that_cannot_run as cr
    part, stand_ins, missing, words = SIGNOFF_PARTS[case]
    stand_ins = {t: getattr(cr, s) if s in ("CRASHES", "SILENT") else s for t, s in (stand_ins or {}).items()}
    env = cr._env(tmp_path, stand_ins, missing)
    proc = cr._run(["-c", SIGNOFF_PART, part, str(cr._flow(tmp_path)), str(tmp_path / "work")], env)
    cr._one_error(proc, *words)


# ---- the report: the commit and the corner and RC of each figure ------------------------------

def _report_rows(path):
    return re.findall(r"^\| OpenSTA (setup|hold), (\S+) Liberty, (\w+) RC \(([^)]+)\): .*$", path.read_text(), re.M)


@pytest.mark.parametrize("design", ["counter8", "gcd"])
def test_block_report_names_the_commit_and_each_figures_corner_and_rc(design):
    """reports/block.md and reports/block_gcd.md (what `make block` wrote) name the commit the
    figures are from, and each timing row its Liberty corner, RC corner and rules file: setup
    at tt (nom) and ss (max), hold at tt (nom) and ff (min); and the decaps of the rows."""
    from checks import block, block_spec
    path = block.report_path(design)
    assert re.fullmatch(r"[0-9a-f]{7,40}( with uncommitted changes)?", block.report_commit(path))
    corners = block_spec.corners(design)
    want = [(k, c.corner, c.rc, c.rcx_rules.name) for k in ("setup", "hold") for c in corners if k in c.checks]
    assert _report_rows(path) == want, _report_rows(path)
    assert [w[1:3] for w in want] == [("tt_025C_3v30", "nom"), ("ss_100C_3v30", "max"), ("tt_025C_3v30", "nom"),
                                      ("ff_n40C_3v30", "min")], want
    assert re.search(r"^\| decaps in the routed rows .*\| [1-9]\d* \|$", path.read_text(), re.M)


def _fake_result(commit, slack=1.5):
    """A sign-off result of a design 'fake' (no flow folder) whose report needs no other file."""
    setup, hold = ("tt_025C_3v30", "ss_100C_3v30"), ("tt_025C_3v30", "ff_n40C_3v30")
    sta = {c: {"period": 10.0, "slack": 5.0, "fmax_mhz": 200.0} for c in setup}
    return {"design": "fake", "drc": [{"check": d, "count": 0} for d in ("magic", "mr", "lydrc")],
            "taps": {"limit": 12.0, "far": [], "worst": {"ndiff": 1.0, "pdiff": 1.0}, "longest_run": 20.0},
            "antenna": {"gates": 10, "openroad": 0, "violations": []}, "lvs": {"ok": True, "submodules": []},
            "margin": {"a": [], "b": []}, "gls": {"ok": True, "checks": 3}, "sta": sta,
            "sta_spef": {c: {"period": 10.0, "slack": 4.0, "fmax_mhz": 190.0} for c in setup},
            "hold": {c: {"slack": slack} for c in hold},
            "rc": {c: [rc, f"rules.openrcx.sky130A.{rc}.calibre"] for c, rc in
                   (("tt_025C_3v30", "nom"), ("ss_100C_3v30", "max"), ("ff_n40C_3v30", "min"))},
            "decaps": {"drvhv_decap_4": [3, 3], "drvhv_decap_8": [5, 5]}, "usage": {"drvhv_inv_1": 2},
            "commit": commit}


def test_block_report_keeps_its_commit_while_the_figures_stay(tmp_path):
    """A run whose figures are those of the report already written leaves it as it is, commit
    line and all (`make test` rewrites the committed reports and must leave the tree clean).
    Damage: one figure changed (a hold slack 1 ps lower): the report is rewritten and names the
    new run's commit."""
    from checks import block
    path = tmp_path / "block_fake.md"
    block.write_report(_fake_result("1111111"), path)
    first = path.read_text()
    assert block.report_commit(path) == "1111111" and "| 1.500 ns |" in first
    block.write_report(_fake_result("2222222 with uncommitted changes"), path)
    assert path.read_text() == first
    block.write_report(_fake_result("2222222 with uncommitted changes", slack=1.499), path)
    assert block.report_commit(path) == "2222222 with uncommitted changes" and "| 1.499 ns |" in path.read_text()
    path.write_text(first.replace("from the run at commit", "from the run of"))
    with pytest.raises(Exception) as err:
        block.report_commit(path)
    assert str(path) in str(err.value)
