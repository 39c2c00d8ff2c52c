"""FET primitives: names, sizes, and every member of the family clean in the three DRC
decks, LVS against the netlist made from its name, and the margin checker. The margin
checker proves itself on damaged copies."""
import pytest

from checks import damage, lvs, margin
from driverows import DriverowsError, fet
from driverows.primitives import family, prim_gds, structure_gds

FAMILY = family()


def test_family_covers_the_issue_table():
    assert len(FAMILY) == 2 * 3 * 2 * 4
    assert {"NCH_2C1F0_NF1", "PCH_4C1F0_NF4", "NCH_2C2F0_NF2", "PCH_1C2F0_NF3"} <= set(FAMILY)


@pytest.mark.parametrize("name, W, L", [("NCH_2C1F0", 690, 500), ("PCH_4C1F0", 1410, 500),
                                        ("NCH_2C2F0", 690, 1000), ("NCH_1C1F0", 460, 500)])
def test_width_follows_from_contacts(row, name, W, L):
    g = fet.FetGeometry(row, fet.parse_name(name))
    assert (g.W, g.L) == (W, L)


def test_bad_primitive_name_is_one_error():
    with pytest.raises(DriverowsError, match="not a FET primitive name"):
        fet.parse_name("NCH_2X1F0")


def test_reference_netlist_comes_from_the_name():
    text = fet.reference_netlist("PCH_2C2F0_NF3")
    assert text.count("sky130_fd_pr__pfet_g5v0d10v5 L=1 W=0.69") == 3
    assert ".subckt PCH_2C2F0_NF3 D G S VPWR VGND" in text


def test_template_generates_a_laygo2_virtual_instance(row):
    vi = fet.fet_template(row, "NCH_2C1F0").generate(name="M0", params={"nf": 3})
    assert set(vi.pins) == {"D", "G", "S"}
    assert sum(1 for e in vi.native_elements.values() if e.layer[0] == "licon1") == 4 * 2 + 2


@pytest.mark.parametrize("name", FAMILY)
def test_primitive_drc_clean(name, drc_results):
    mine = [r for r in drc_results if r["layout"] == f"{name}__between_taps"]
    assert {r["check"] for r in mine} == {"magic", "mr", "lydrc"}
    assert not [r for r in mine if r["count"]], [(r["check"], r["detail"]) for r in mine if r["count"]]


@pytest.mark.parametrize("name", FAMILY)
def test_primitive_lvs_clean(name, lvs_results):
    (r,) = [r for r in lvs_results if r["cell"] == name]
    assert r["ok"], r["report"]


@pytest.mark.parametrize("name", FAMILY)
def test_primitive_margin_clean(name, margin_results):
    (r,) = [r for r in margin_results if r["cell"] == f"{name}__between_taps"]
    assert not margin.failing(r), margin.failing(r)


def test_deleted_drain_cut_is_listed_while_lvs_still_matches(tmp_path):
    name = "NCH_2C1F0_NF2"
    out, where = damage.delete_one_drain_cut(structure_gds(name), name, tmp_path / f"{name}__between_taps.gds")
    res = margin.check_gds(out, f"{name}__between_taps")
    assert any(kind == "diff/tap-li1" for kind, _ in res["b"]), res["b"]
    r = lvs.lvs_structure(out, f"{name}__between_taps", fet.reference_netlist(name), name, f"damaged_{name}")
    assert r["ok"], "one cut left must still connect the drain"


def test_edge_pulled_to_deck_minimum_is_listed(tmp_path):
    name = "NCH_2C1F0_NF2"
    out = damage.pull_met1_to_deck(prim_gds(name), name, tmp_path / f"{name}.gds")
    res = margin.check_gds(out, name)
    assert any(item[0] == "m1.4" and item[2] == 0.03 for item in res["a"]), res["a"]


def test_datasheet_table_matches_the_generator(row):
    from driverows import ROOT
    text = (ROOT / "docs" / "primitives.md").read_text()
    for base in {n.rsplit("_NF", 1)[0] for n in FAMILY}:
        g = fet.FetGeometry(row, fet.parse_name(base))
        assert f"| {base} | {g.W / 1000:.3f} | {g.L / 1000:.3f} | {g.pitch / 1000:.3f} |" in text, base
