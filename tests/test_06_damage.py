"""The damage suite: each damaged copy must be caught by the check named for it. Every damage
works on a copy in tmp_path; the test proves the source is byte-for-byte unchanged."""
import hashlib

import pytest

from checks import damage
from driverows import BUILD_DIR, DESIGN_DIR
from driverows.build import cell_gds
from driverows.characterise.liberty import lib_path, parse

TAP_ROW = BUILD_DIR / "test" / "drvhv_tap__between_taps.gds"
INV_ROW = BUILD_DIR / "test" / "drvhv_inv_1__between_taps.gds"


def _drc_flags(gds):
    from checks import drc
    return {r["check"]: r["count"] for r in drc.run_all([str(gds)]) if r["count"]}


def spacing_below_rule(tmp):
    """nwell pulled 0.01 um inside hvdifftap.20 of the p-tap: caught by lydrc, the one deck that
    codes the hv rule, while Magic and mr pass it."""
    out = damage.cut_nwell_to_ptap_spacing(TAP_ROW, "drvhv_tap", tmp / TAP_ROW.name)
    return [TAP_ROW], ("DRC (lydrc alone)", set(_drc_flags(out)) == {"lydrc"})


def hvi_removed(tmp):
    out = damage.remove_hvi_under_ntap(TAP_ROW, "drvhv_tap", tmp / TAP_ROW.name)
    return [TAP_ROW], ("DRC", bool(_drc_flags(out)))


def node_contacts_removed(tmp):
    """Every cut of the flop's master node m1 deleted: the node's last contact is gone."""
    from checks import lvs
    src = cell_gds("drvhv_dfrtp_1")
    out, n = damage.delete_node_contacts(src, "drvhv_dfrtp_1", tmp / src.name, "m1")
    assert n >= 4
    return [src], ("LVS", not lvs.lvs_cell("drvhv_dfrtp_1", gds=out, tag="damaged_dfrtp_1")["ok"])


def inputs_swapped(tmp):
    """S and A0 of the mux (an asymmetric cell) swapped: the layout still matches a mux."""
    from checks import function
    src = cell_gds("drvhv_mux2_1")
    out = damage.swap_labels(src, "drvhv_mux2_1", tmp / src.name, "S", "A0")
    res = function._check("drvhv_mux2_1", None, ("tt",), None, "damaged_mux2_1", 0.0, out)
    return [src], ("function", not res["ok"])


def inner_node_cut(tmp):
    """aoi21's pull-up inner node p1 split by removing its met1 lane."""
    from checks import lvs
    src = cell_gds("drvhv_aoi21_1")
    out = damage.cut_lane(src, "drvhv_aoi21_1", tmp / src.name, "p1")
    return [src], ("LVS", not lvs.lvs_cell("drvhv_aoi21_1", gds=out, tag="damaged_aoi21_1")["ok"])


def lef_pin_moved(tmp):
    """nand2_1's pin A moved one li1 track (0.48 um) sideways, off its shape."""
    from checks import lef_layout
    src = DESIGN_DIR / "drvhv_nand2_1.lef"
    out = damage.move_lef_pin(src, tmp / src.name, "A", 0.48)
    bad = lef_layout.check("drvhv_nand2_1", out.read_text(), cell_gds("drvhv_nand2_1"))
    return [src], ("LEF-versus-layout", any("pin A" in b for b in bad))


def lef_obs_deleted(tmp):
    """aoi21_1's LEF without its OBS: its internal li1/met1 would look free to a router."""
    from checks import lef_layout
    src = DESIGN_DIR / "drvhv_aoi21_1.lef"
    out = damage.delete_lef_obs(src, tmp / src.name)
    assert "OBS" not in out.read_text()
    bad = lef_layout.check("drvhv_aoi21_1", out.read_text(), cell_gds("drvhv_aoi21_1"))
    return [src], ("LEF-versus-layout", {b.split(":")[0] for b in bad} == {"li1", "met1"})


def liberty_delay_halved(tmp):
    """inv_1's cell_rise table halved in a copy of the tt Liberty."""
    from checks import libcheck
    src = lib_path("tt_025C_3v30")
    out = damage.halve_liberty_delay(src, tmp / src.name, "drvhv_inv_1")
    table, sim, allowed = libcheck.recheck("tt_025C_3v30", "drvhv_inv_1", parse(out))["cell_rise"]
    return [src], ("Liberty-versus-simulation", abs(table - sim) > allowed)


def liberty_setup_times_ten(tmp):
    """dfrtp_1's setup_rising rise_constraint table x 10 in a copy of the tt Liberty."""
    from checks import libcheck
    src = lib_path("tt_025C_3v30")
    out = damage.edit_liberty_table(src, tmp / src.name, "drvhv_dfrtp_1", "rise_constraint", lambda v: v * 10,
                                    timing_type="setup_rising")
    table, sim, allowed = libcheck.recheck("tt_025C_3v30", "drvhv_dfrtp_1", parse(out))[
        "setup_rising rise_constraint"]
    return [src], ("Liberty-versus-simulation (constraint)", abs(table - sim) > allowed)


def thin_oxide_on_the_vpwr_side(tmp):
    """The up-shifter's output pfet (source on VPWR, drain on X: 3.3 V across it) made a 1.8 V
    pfet_01v8 in a copy of its simulation netlist: the oxide check must list it."""
    from checks import function, oxide
    from driverows.extract import sim_netlist
    src = cell_gds("drvhv_lsup_1")
    net = sim_netlist(src, "drvhv_lsup_1", tmp)
    out, n = damage.thin_oxide_device(net, tmp / "damaged.sim.spice", "X", "pfet")
    assert n >= 1
    res = function._check("drvhv_lsup_1", None, ("tt",), out, "damaged_lsup_1", 0.0, src, full_models=True)
    bad = oxide.violations(res["corners"]["tt"]["stress"])
    return [src], ("oxide", res["ok"] and any("pfet_01v8" in b for b in bad))


def subckt_ports_swapped(tmp):
    """inv_1's schematic netlist (xschem's, made in tmp) with A and Y exchanged in its .subckt
    line, the devices untouched: netgen pairs pins by name; LVS's pin-order comparison fails it."""
    from checks import lvs
    from test_05f_lvs_owns_devices_and_pins import _swap_ports
    net = lvs.xschem_netlist("drvhv_inv_1", tmp)
    out, _ = _swap_ports(net, tmp / "drvhv_inv_1.swapped.spice", "drvhv_inv_1", "A", "Y")
    res = lvs.lvs_cell("drvhv_inv_1", schematic=out, tag="damaged_ports_inv_1")
    return [DESIGN_DIR / "drvhv_inv_1.sym"], ("LVS (pin order)", not res["ok"] and "pin order" in res["result"])


def one_finger_wider(tmp):
    """inv_16's schematic netlist with one of its sixteen nfet fingers 1.1 % wider (the sum
    0.07 % wider): LVS compares each finger."""
    from checks import lvs
    from test_05f_lvs_owns_devices_and_pins import _one_finger
    net = lvs.xschem_netlist("drvhv_inv_16", tmp)
    out = tmp / "drvhv_inv_16.finger.spice"
    out.write_text(_one_finger(net.read_text(), "XMN1", [0.69 * 1.011]))
    res = lvs.lvs_cell("drvhv_inv_16", schematic=out, tag="damaged_finger_inv_16")
    return [DESIGN_DIR / "drvhv_inv_16.sch"], ("LVS (finger W)", not res["ok"])


def nfet_w_plus_10nm(tmp):
    """inv_1 between taps with its nfet diffusion raised 10 nm (W 0.69 -> 0.70 um, DRC-clean):
    past the kit's 1 % W tolerance."""
    from checks import lvs
    from test_05f_lvs_owns_devices_and_pins import widen_nfet_w
    out = widen_nfet_w(INV_ROW, "drvhv_inv_1", tmp / INV_ROW.name, 0.01)
    return [INV_ROW], ("LVS (W)", not lvs.lvs_cell("drvhv_inv_1", gds=out, tag="damaged_w_inv_1")["ok"])


DAMAGES = [spacing_below_rule, hvi_removed, node_contacts_removed, inputs_swapped, inner_node_cut,
           lef_pin_moved, lef_obs_deleted, liberty_delay_halved, liberty_setup_times_ten,
           thin_oxide_on_the_vpwr_side, subckt_ports_swapped, one_finger_wider, nfet_w_plus_10nm]


def _sha(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


@pytest.mark.parametrize("make_damage", DAMAGES, ids=[d.__name__ for d in DAMAGES])
def test_damage_is_caught_on_a_copy(make_damage, tmp_path):
    sources = {p: _sha(p) for p in [TAP_ROW, cell_gds("drvhv_dfrtp_1"), cell_gds("drvhv_mux2_1"),
                                    cell_gds("drvhv_aoi21_1"), DESIGN_DIR / "drvhv_nand2_1.lef",
                                    DESIGN_DIR / "drvhv_aoi21_1.lef", cell_gds("drvhv_lsup_1"),
                                    lib_path("tt_025C_3v30"), DESIGN_DIR / "drvhv_inv_1.sym",
                                    DESIGN_DIR / "drvhv_inv_16.sch", INV_ROW]}
    touched, (check, caught) = make_damage(tmp_path)
    assert all(_sha(p) == sources[p] for p in sources), "damage must work on a copy"
    assert set(touched) <= set(sources)
    assert caught, f"{make_damage.__name__} was not caught by the {check} check"


def test_the_checks_pass_the_undamaged_sources():
    """The same checks on the sources pass, so each catch above is the damage's doing."""
    from checks import lef_layout, lvs
    for cell in ("drvhv_nand2_1", "drvhv_aoi21_1"):
        assert not lef_layout.check(cell, (DESIGN_DIR / f"{cell}.lef").read_text(), cell_gds(cell))
    assert lvs.lvs_cell("drvhv_aoi21_1")["ok"]


def test_constraint_recheck_passes_one_picosecond(tmp_path):
    """A setup/hold table moved by +1 ps is within the recheck's limit: the ×10 catch above is
    the damage's doing, not a check that fails on any change."""
    from checks import libcheck
    src = lib_path("tt_025C_3v30")
    out = tmp_path / src.name
    damage.edit_liberty_table(src, out, "drvhv_dfrtp_1", "rise_constraint", lambda v: v + 0.001,
                              timing_type="setup_rising")
    damage.edit_liberty_table(out, out, "drvhv_dfrtp_1", "rise_constraint", lambda v: v + 0.001,
                              timing_type="hold_rising")
    got = libcheck.recheck("tt_025C_3v30", "drvhv_dfrtp_1", parse(out))
    for key in ("setup_rising rise_constraint", "hold_rising rise_constraint"):
        table, sim, allowed = got[key]
        assert abs(table - sim) <= allowed, f"{key}: table {table} vs fresh {sim} (allowed {allowed})"
