"""Monte Carlo: `make mc`'s machinery on a few runs of one cell: the samples vary,
the flop, latch and level-shifter decks agree with the Liberty,
the same seed gives the same samples, a repeated run simulates nothing (content-hash cache),
every sampled cell's spec YAML holds its Monte Carlo rows, and a damaged row (max below the
measured mean) fails the check. The full 30-run sweep is `make mc` (reports/mc.md)."""
import pytest
import yaml

from checks import mc
from driverows import DESIGN_DIR, registry
from driverows.characterise import montecarlo, runner
from driverows.characterise.combinational import arcs
from driverows.characterise.liberty import lib_path, parse

CELL, RUNS = "drvhv_inv_1", 4


@pytest.fixture(scope="module")
def samples():
    pin = arcs(registry.load(CELL).CELL)[0][0]
    cap = parse(lib_path("tt_025C_3v30"))[CELL]["pincap"][pin]
    return montecarlo.run_cell(CELL, "3v3", RUNS, cap), cap


def test_samples_vary_and_repeat(samples):
    got, cap = samples
    assert len(got) == RUNS and len({round(s["vth"], 6) for s in got}) == RUNS
    before = dict(runner.RUNS)
    again = montecarlo.run_cell(CELL, "3v3", RUNS, cap)
    assert again == got and runner.RUNS["simulated"] == before["simulated"]


@pytest.mark.parametrize("cell", montecarlo.mc_cells())
def test_every_sampled_cell_has_its_monte_carlo_rows(cell):
    spec = yaml.safe_load((DESIGN_DIR / f"{cell}.yaml").read_text())["spec"]
    for sup in montecarlo.SUPPLIES:
        assert f"mc_vth_{sup}" in spec and f"mc_delay_{sup}_ns" in spec, cell


@pytest.mark.parametrize("cell", ["drvhv_dfrtp_1", "drvhv_dlxtp_1", "drvhv_sdfrtp_1", "drvhv_lsup_1", "drvhv_lsdn_1"])
def test_flop_latch_and_shifter_decks_measure_what_the_liberty_says(cell):
    """The clock-ramp deck (flop, latch, scan flop) and the two-domain deck (level shifters):
    on 3 runs at 3.3 V each threshold lies inside the main input's swing (30-70 %: LVPWR's for an
    up-shifter) and each delay within 15 % of the tt Liberty's main arc at the same point."""
    from checks import libcheck
    meta = registry.load(cell).CELL
    caps = libcheck.tt_input_caps()
    got = montecarlo.run_cell(cell, "3v3", 3, caps[cell])
    lib = {**parse(lib_path("tt_025C_3v30")), **parse(lib_path("tt_025C_3v30_lv1v80"))}
    ref = libcheck.main_arc_delay(lib, cell, caps[cell])
    vin = montecarlo.input_level(meta, 3.3)
    for s in got:
        assert 0.3 * vin < s["vth"] < 0.7 * vin and abs(s["delay"] / ref - 1) < 0.15, (s, ref)


def test_a_damaged_row_fails(samples):
    got, _ = samples
    spec = mc.spec_rows(CELL)
    assert all(row[-1] for row in mc.judge(CELL, "3v3", got, spec))
    mean = sum(s["delay"] for s in got) / len(got)
    spec["mc_delay_3v3_ns"] = {"min": 0, "max": round(mean * 0.9, 4)}
    assert not [row for row in mc.judge(CELL, "3v3", got, spec) if row[0] == "delay"][0][-1]


def test_library_page_is_what_the_writer_gives():
    """docs/library.md equals a fresh page from the committed Liberty files, specs and
    reports/mc.yaml (`make library-page` after any of them changes)."""
    from driverows import libpage
    assert libpage.PAGE.read_text() == libpage.page()
