"""Logic, tie and decap cells (gate columns, driverows.gates): stack sizing against the
inverter of the same drive, tie levels and decap capacitance at tt and ss (their verdicts just
past and just inside each spec row, on both sides where a row has two: test_05d_check_gate_limits)."""
import pytest
import yaml

from checks import spec_rows
from driverows import DESIGN_DIR, registry
from driverows.views import reference_inverter, worst

GATE_CELLS = ["drvhv_nand2_1", "drvhv_nand2_2", "drvhv_nand2_4", "drvhv_nor2_1", "drvhv_nor2_2",
              "drvhv_nand3_1", "drvhv_aoi21_1", "drvhv_oai21_1", "drvhv_mux2_1", "drvhv_einvp_1", "drvhv_ebufn_2",
              "drvhv_and2_1", "drvhv_and2_2", "drvhv_and2_4", "drvhv_or2_1", "drvhv_or2_2", "drvhv_or2_4",
              "drvhv_and3_1", "drvhv_or3_1", "drvhv_nor3_1", "drvhv_nor2_4", "drvhv_a21o_1", "drvhv_o21a_1",
              "drvhv_a22oi_1", "drvhv_o22ai_1", "drvhv_xor2_1", "drvhv_xnor2_1", "drvhv_mux2i_1",
              # the third release
              "drvhv_nand2_8", "drvhv_mux2_4", "drvhv_mux4_1", "drvhv_xor2_2", "drvhv_xnor2_2", "drvhv_ha_1",
              "drvhv_fa_1", "drvhv_dlygate4", *[f"drvhv_clk{k}_{d}" for k in ("inv", "buf") for d in (1, 2, 4, 8, 16)]]
CLOCK_CELLS = [f"drvhv_clk{k}_{d}" for k in ("inv", "buf") for d in (1, 2, 4, 8, 16)]
STATIC_CELLS = ["drvhv_tiehi", "drvhv_tielo", "drvhv_decap_4", "drvhv_decap_8"]


def test_the_thirteen_cells_are_registered():
    assert set(GATE_CELLS + STATIC_CELLS) <= set(registry.cell_names())


@pytest.fixture(scope="module")
def tt_lib():
    """The tt Liberty files' cells (logic cells and level shifters), as the views read them."""
    from driverows.views import liberty_cells
    return liberty_cells()


@pytest.mark.parametrize("cell", GATE_CELLS)
def test_worst_edge_within_stated_ratio_of_inverter(cell, tt_lib):
    spec = yaml.safe_load((DESIGN_DIR / f"{cell}.yaml").read_text())
    ref = reference_inverter(cell)
    assert spec["reference_inverter"] == ref
    problems = spec_rows.worst_delay_ratio(cell, worst(cell, tt_lib), worst(ref, tt_lib), spec["spec"])
    assert not problems, problems


def test_ties_and_decaps_meet_their_dc_ac_spec(static_results):
    assert {r["cell"] for r in static_results} == set(STATIC_CELLS)
    bad = [f"{r['cell']} {c}: {v}" for r in static_results for c, v in r["corners"].items() if not v["ok"]]
    assert not bad, "\n".join(bad)


def test_tie_output_is_a_device_drain_not_a_rail():
    """ESD-safe ties: the output net is no supply and is driven by exactly one device drain."""
    for cell in ("drvhv_tiehi", "drvhv_tielo"):
        mod = registry.load(cell)
        (out,) = mod.CELL["outputs"]
        drains = [d for d in mod.DEVICES if out in (d[1], d[3])]
        assert len(drains) == 1 and drains[0][2] != out


@pytest.mark.parametrize("cell", [c for c in registry.cell_names() if hasattr(registry.load(c), "DEVICES")])
def test_committed_views_equal_the_writer(cell, row, tt_lib):
    """.sch/.sym from DEVICES and .v/.md/.yaml from CELL, layout and the committed tt Liberty
    are what driverows.views writes (`make views` after a Liberty change)."""
    from driverows import views
    mod = registry.load(cell)
    fresh = {".sch": views.sch_text(mod, row), ".sym": views.sym_text(mod.CELL),
             ".v": views.verilog_text(mod, tt_lib.get(cell)), ".yaml": views.spec_text(mod, tt_lib),
             ".md": views.datasheet_text(mod, registry.generate(cell, row), row, tt_lib)}
    if mod.CELL.get("schmitt"):
        fresh[".svg"] = views.schmitt_svg(mod)
    stale = [ext for ext, text in fresh.items() if (DESIGN_DIR / f"{cell}{ext}").read_text() != text]
    assert not stale, f"{cell}: {stale} differ from `make views`"


@pytest.mark.parametrize("corner", ["tt_025C_3v30", "ss_100C_3v30"])
def test_antenna_diode_meets_its_spec(corner):
    """drvhv_diode_2: dont_use, a DIODE pin with no arcs and its capacitance within the spec at
    each CI corner; its LEF (CLASS CORE ANTENNACELL) carries the diode area within the spec; the
    datasheet quotes the tt capacitance the Liberty holds."""
    import re

    from driverows.characterise.liberty import lib_path, parse
    cell = "drvhv_diode_2"
    spec = yaml.safe_load((DESIGN_DIR / f"{cell}.yaml").read_text())["spec"]
    lib_text = lib_path(corner).read_text()
    body = re.search(rf"\n  cell \({cell}\) \{{(.*?)\n  \}}", lib_text, re.S).group(1)
    assert "dont_use : true;" in body and "timing ()" not in body
    cap_ff = parse(lib_path(corner))[cell]["pincap"]["DIODE"] * 1000
    lef = (DESIGN_DIR / f"{cell}.lef").read_text()
    assert "CLASS CORE ANTENNACELL ;" in lef
    area = float(re.search(r"ANTENNADIFFAREA ([0-9.]+) ;", lef).group(1))
    problems = spec_rows.antenna_diode(cell, cap_ff, area, spec)
    assert not problems, problems
    if corner.startswith("tt"):
        assert f"{cap_ff:.2f} fF at tt" in (DESIGN_DIR / f"{cell}.md").read_text()


@pytest.mark.parametrize("cell", CLOCK_CELLS)
def test_clock_cells_rise_and_fall_within_5_percent(cell, tt_lib):
    """A clock cell's rise and fall delays (and transitions) within 5 % of each other at
    tt at the clock point the spec states (0.2 ns input transition, 20 fF x drive), read off the
    tt Liberty; the plain buffer of the same drive (drvhv_buf_2, whose 1.58 V input threshold skews
    its edges) misses it, which shows the check can fail."""
    from driverows.characterise.liberty import lib_path, parse
    lib = parse(lib_path("tt_025C_3v30"))
    problems = spec_rows.clock_skew(cell, *spec_rows.clock_point_edges(lib, cell))
    assert not problems, problems
    assert spec_rows.clock_skew("drvhv_buf_2", *spec_rows.clock_point_edges(lib, "drvhv_buf_2"))


def test_delay_cell_meets_its_stated_delay_at_tt_and_ss():
    """drvhv_dlygate4's delay (A -> X, worse edge) lies inside the spec's delay_tt_ns and
    delay_ss_ns rows in the tt and ss Liberty; a row 20 % tighter than the figure fails."""
    from driverows.characterise.liberty import lib_path, parse
    from driverows.views import worst
    spec = yaml.safe_load((DESIGN_DIR / "drvhv_dlygate4.yaml").read_text())["spec"]
    delays = {c: max(worst("drvhv_dlygate4", parse(lib_path(c)))) for c in ("tt_025C_3v30", "ss_100C_3v30")}
    problems = spec_rows.delay_cell("drvhv_dlygate4", delays, spec)
    assert not problems, problems
    for corner, d in delays.items():
        key = f"delay_{corner.split('_')[0]}_ns"
        assert spec[key]["min"] >= 0.5, (corner, spec[key])
        damaged = dict(spec, **{key: dict(spec[key], max=round(0.8 * d, 3))})
        assert spec_rows.delay_cell("drvhv_dlygate4", {corner: d}, damaged), (corner, d)   # the damaged row


def test_every_logic_datasheet_shows_both_supplies():
    """Each logic cell's datasheet holds the 3.3 V and 5 V columns side by side, as
    `make views` writes them from the corner Liberty files and reports/mc.yaml (the inverters' and
    buffers' hand-written datasheets included)."""
    from driverows import views
    for cell in registry.cell_names():
        meta = registry.load(cell).CELL
        if not (meta.get("inputs") and meta.get("outputs")):
            continue
        text = (DESIGN_DIR / f"{cell}.md").read_text()
        section = "\n".join(views.supply_section(cell, meta))
        assert section in text, cell
        assert "| worst delay, tt (ns) | - |" not in section, cell
