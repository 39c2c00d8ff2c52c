"""Sequential cells: the flop and the latch in the Liberty (groups, edges, constraints,
pulse widths) against their spec, Yosys mapping onto the flop, OpenSTA setup/hold on a
two-flop path (the flop's damage is in test_06_damage). DRC, LVS, margin and the cycle-by-cycle
function check run for them with every other cell (test_05)."""
import pytest
import yaml

from checks import libcheck, spec_rows
from driverows import DESIGN_DIR, registry
from driverows.characterise.liberty import lib_path, parse
from driverows.characterise.runner import CI_LOGIC_CORNERS
from driverows.views import SEQ_LIMITS_NS, seq_figures

SEQ = ["drvhv_dfrtp_1", "drvhv_dlxtp_1", "drvhv_sdfrtp_1", "drvhv_dfrtp_4", "drvhv_dfxtp_1", "drvhv_dlxtn_1",
       "drvhv_dfrbp_1", "drvhv_dfstp_1"]


def test_sequential_cells_are_registered_with_their_stimulus():
    from checks.function import SEQUENCES
    for cell in SEQ:
        assert registry.load(cell).CELL["sequential"]
        assert (SEQUENCES / f"{cell}_sequence.yaml").is_file()


@pytest.mark.parametrize("corner", CI_LOGIC_CORNERS)
@pytest.mark.parametrize("cell", SEQ)
def test_liberty_has_the_sequential_model_within_spec(cell, corner):
    text = lib_path(corner).read_text()
    body = text.split(f"cell ({cell})")[1].split("\n  cell (")[0]
    meta = registry.load(cell).CELL
    kind, low_enable = meta["sequential"]["kind"], meta["sequential"].get("enable", "").startswith("!")
    assert (f"{kind} (IQ, IQ_N)") in body
    reset = (["clear", "recovery_rising", "removal_rising"] if "RESET_B" in meta["inputs"] else
             ["preset", "recovery_rising", "removal_rising"] if "SET_B" in meta["inputs"] else [])
    if "Q_N" in meta["outputs"]:      # the second output: its clock edge, and the reset raising it (preset)
        q_n = body.split("pin (Q_N) {")[1]
        assert "rising_edge" in q_n and ("preset" in q_n) == ("RESET_B" in meta["inputs"]), cell
    need = (["rising_edge", "setup_rising", "hold_rising", "min_pulse_width_high", "min_pulse_width_low",
             "internal_power", "leakage_power", *reset] if kind == "ff" else
            ["falling_edge", "setup_rising", "hold_rising", "min_pulse_width_low", "internal_power"] if low_enable else
            ["rising_edge", "setup_falling", "hold_falling", "min_pulse_width_high", "internal_power"])
    assert not [n for n in need if n not in body]
    fig = seq_figures(cell, parse(lib_path(corner)))
    spec = yaml.safe_load((DESIGN_DIR / f"{cell}.yaml").read_text())["spec"]
    assert all(spec[f"{key}_ns"]["max"] == SEQ_LIMITS_NS[key] for key in fig), cell
    problems = spec_rows.sequential_limits(cell, corner, fig, spec)
    assert not problems, problems
    assert fig["clk_to_q"] > 0 and fig["min_pulse_width"] > 0


@pytest.mark.parametrize("corner", CI_LOGIC_CORNERS)
def test_scan_flop_has_its_mux_constraints_and_test_cell(corner):
    """drvhv_sdfrtp_1: next_state with the scan mux, setup and hold of D, SCD and SCE against
    CLK, and a test_cell group naming SCD / SCE / Q by signal_type (what scan_replace reads)."""
    cell = "drvhv_sdfrtp_1"
    body = lib_path(corner).read_text().split(f"cell ({cell})")[1].split("\n  cell (")[0]
    assert 'next_state : "(SCE&SCD)|(!SCE&D)"' in body
    test_cell = body.split("test_cell () {")[1].split("\n    }")[0]
    assert 'next_state : "D"' in test_cell
    for pin, role in (("SCD", "test_scan_in"), ("SCE", "test_scan_enable"), ("Q", "test_scan_out")):
        assert f"pin ({pin}) {{" in test_cell and f"signal_type : {role};" in test_cell.split(f"pin ({pin})")[1]
    cons = parse(lib_path(corner))[cell]["constraints"]
    for pin in ("D", "SCD", "SCE"):
        for kind in ("setup_rising", "hold_rising"):
            tables = cons[(pin, "CLK", kind)]
            assert set(tables) == {"rise_constraint", "fall_constraint"}, (pin, kind)


@pytest.mark.parametrize("corner", CI_LOGIC_CORNERS)
def test_opensta_checks_setup_and_hold_on_a_two_flop_path(corner):
    res = libcheck.sta_two_flops(lib_path(corner))
    assert res["code"] == 0, res["log"][-2000:]
    assert res["setup_time"] and res["hold_time"], res["log"][-3000:]
    assert res["setup_slack"] and res["hold_slack"] and min(res["hold_slack"]) > 0, res["log"][-3000:]


@pytest.mark.parametrize("corner", CI_LOGIC_CORNERS)
def test_yosys_maps_the_async_reset_flop_onto_dfrtp(corner):
    """dfflibmap takes the smallest flop whose function fits: of the async-reset, single-output
    flops (dfrtp_1, 43 sites; dfrtp_4, 40: the newer master-slave with shared clock columns is
    the smaller even with four output fingers) that is dfrtp_4."""
    res = libcheck.yosys_check(lib_path(corner))
    assert res["code"] == 0, res["log"][-2000:]
    stat = res["log"].split("Printing statistics")[-1]
    lib = parse(lib_path(corner))
    reset_flops = [c for c in lib if (registry.load(c).CELL.get("sequential") or {}).get("clear")
                   and list(registry.load(c).CELL["outputs"]) == ["Q"] and "SCD" not in registry.load(c).CELL["inputs"]]
    smallest = min(reset_flops, key=lambda c: lib[c]["area"])
    assert smallest in stat, stat[-2000:]
    # the scan flop's next_state is a mux, not a pin: dfflibmap passes it over (scan insertion
    # in the flow places it: block/counter8)
    assert "drvhv_sdfrtp_1" not in stat, stat[-2000:]


def test_unknown_steps_are_only_those_the_model_leaves_x(monkeypatch):
    """drvhv_dfxtp_1 has no reset: its stimulus declares its first step unknown (no edge yet, the
    model holds x) and the function check compares every later step. Damage: declaring two
    steps unknown (the second is defined by the model) is reported, not skipped."""
    from checks import function
    assert function.unknown_steps("drvhv_dfxtp_1") == 1 and function.unknown_steps("drvhv_dfrtp_1") == 0
    assert function.check_cell("drvhv_dfxtp_1", corners=("tt",))["ok"]
    monkeypatch.setattr(function, "unknown_steps", lambda cell: 2)
    res = function.check_cell("drvhv_dfxtp_1", corners=("tt",))
    assert not res["ok"] and "declared unknown" in res["corners"]["tt"]["mismatches"][0], res
