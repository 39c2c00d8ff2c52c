"""LVS owns pin order, W, L and fingers (checks/lvs.py). Every damage works on a copy in a
temporary folder (a netlist made there, or a copy of a cell's between-taps GDS).

- One pin order per cell, its Verilog module's: the symbol (hence xschem's .subckt), the extracted
  layout's .subckt and the Liberty's pins follow it.
- Two ports swapped in a .subckt line, in a copy of the schematic netlist and separately of the
  extracted layout netlist: `python -m checks.lvs CELL --schematic|--extracted COPY` fails naming
  the cell and both orders, while DRC, the margin checker and the function check see nothing.
- W and L just past and just inside the kit's netgen tolerance (read from sky130A_setup.tcl), in
  the schematic netlist (both sides) and in the layout (the smallest change on the 5 nm grid,
  clean in the three DRC decks and the margin checker: LVS alone fails it).
- One of inv_16's sixteen fingers past / inside the tolerance: fails / passes.
- A netgen that cannot run (exits non-zero, leaves no report or a cut-short one): exit 2.
"""
import os
import re
import stat
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from checks import damage
from conftest import ROOT
from driverows import DESIGN_DIR, registry
from driverows.build import TEST_DIR, cell_gds
from driverows.characterise.liberty import parse
from driverows.views import pin_order, symbol_pins, verilog_ports

SWAPS = [("drvhv_inv_1", "A", "Y"), ("drvhv_nand2_1", "VPWR", "VGND"), ("drvhv_dfrtp_1", "D", "CLK")]
SUPPLIES = ("VPWR", "LVPWR", "VGND", "VPB", "VNB")
DIFF, POLY = (65, 20), (66, 20)


def kit_tolerance():
    """{'w': tol, 'l': tol} the kit's netgen setup gives the g5v0d10v5 FETs: the tolerance lines
    of the section whose device list holds sky130_fd_pr__nfet_g5v0d10v5 (its ESD variant has a
    section of its own)."""
    from checks.lvs import kit_setup
    for section in kit_setup().read_text().split("set devices {}")[1:]:
        if re.search(r"^lappend devices sky130_fd_pr__nfet_g5v0d10v5\s*$", section, re.M):
            found = set(re.findall(r"tolerance \{w ([0-9.]+)\} \{l ([0-9.]+)\}", section))
            assert len(found) == 1, found
            (w, l), = found
            return {"w": float(w), "l": float(l)}
    raise AssertionError("no g5v0d10v5 section in the kit's netgen setup")


TOL = kit_tolerance()
# just past and just inside the tolerance: 1.1 and 0.9 times it (x1.011 and x1.009 at 1 %)
FACTORS = {("high", "past"): 1 + 1.1 * TOL["w"], ("high", "inside"): 1 + 0.9 * TOL["w"],
           ("low", "past"): 1 - 1.1 * TOL["w"], ("low", "inside"): 1 - 0.9 * TOL["w"]}


def test_the_kit_gives_the_g5v0d10v5_fets_one_percent():
    """The limit the W and L cases below sit around: the kit's setup, read from the file."""
    assert TOL == {"w": 0.01, "l": 0.01}
    assert FACTORS[("high", "past")] == pytest.approx(1.011) and FACTORS[("high", "inside")] == pytest.approx(1.009)


def test_the_finger_setup_is_the_kits_with_parallel_combination_off(tmp_path):
    """The run-time setup LVS uses: the kit's text whole, then parallel combination disabled for
    the two g5v0d10v5 FETs in both circuits; written where it is asked (the scratch folder)."""
    from checks.lvs import FINGER_DEVICES, finger_setup, kit_setup
    out = finger_setup(tmp_path)
    text, kit = out.read_text(), kit_setup().read_text()
    assert text.startswith(kit) and out.parent == tmp_path
    tail = text[len(kit):]
    assert set(FINGER_DEVICES) == {"sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"}
    assert all(d in tail for d in FINGER_DEVICES)
    assert tail.count("parallel disable") == 2 and "-circuit1" in tail and "-circuit2" in tail


# ---- one pin order ---------------------------------------------------------------------------

def test_every_view_follows_the_verilog_pin_order():
    """Each cell's Verilog module order is pin_order() of its CELL (outputs, inputs, VPWR, further
    supplies, VGND, VPB, VNB) and its symbol's pin order; in every Liberty file (CI and make-only
    corners) a cell's pin groups come in that order, and its pg_pin groups too."""
    libs = {p.name: p.read_text() for p in sorted((ROOT / "lib").glob("*.lib"))}
    assert len(libs) >= 4
    bad = []
    for cell in registry.cell_names():
        order = verilog_ports(cell)
        if pin_order(registry.load(cell).CELL) != order:
            bad.append(f"{cell}: pin_order {pin_order(registry.load(cell).CELL)} vs Verilog {order}")
        sym = symbol_pins((DESIGN_DIR / f"{cell}.sym").read_text())
        if sym != order:
            bad.append(f"{cell}.sym: {sym} vs Verilog {order}")
        for name, text in libs.items():
            m = re.search(rf"\n  cell \({cell}\) \{{(.*?)\n  \}}", text, re.S)
            if not m:
                continue
            pins = re.findall(r"\n    pin \((\w+)\) \{", m.group(1))
            pg = re.findall(r"\n    pg_pin \((\w+)\) \{", m.group(1))
            if pins != [p for p in order if p in pins] or pg != [p for p in order if p in pg]:
                bad.append(f"{name} {cell}: pins {pins} pg_pins {pg} vs Verilog {order}")
            extra = (set(pins) | set(pg)) - set(order)
            if extra:
                bad.append(f"{name} {cell}: pins {sorted(extra)} not in the Verilog")
    assert not bad, "\n".join(bad)


@pytest.mark.parametrize("cell", ["drvhv_inv_1", "drvhv_lsup_1", "drvhv_diode_2", "drvhv_dfrtp_1", "drvhv_tap"])
def test_the_extracted_subckt_follows_the_verilog_order(cell, tmp_path):
    """Magic numbers the port labels in the Verilog order before ext2spice: its .subckt line
    lists them so (Magic's own order was VGND VPWR A Y VPB VNB for inv_1)."""
    from checks import lvs
    from driverows.extract import magic_extract
    from driverows.netlist import subckt_ports
    order = verilog_ports(cell)
    assert subckt_ports(magic_extract(cell_gds(cell), cell, tmp_path, ports=order), cell) == order
    assert subckt_ports(lvs.xschem_netlist(cell, tmp_path), cell) == order


def test_pin_order_problems_names_the_cell_and_both_orders():
    from checks.lvs import pin_order_problems
    order = ["Y", "A", "VPWR", "VGND", "VPB", "VNB"]
    assert pin_order_problems("drvhv_inv_1", order, order, order) == []
    bad = pin_order_problems("drvhv_inv_1", order, ["A", "Y", "VPWR", "VGND", "VPB", "VNB"], order)
    assert bad == ["drvhv_inv_1: schematic .subckt pin order A Y VPWR VGND VPB VNB differs from the Verilog "
                   "order Y A VPWR VGND VPB VNB"]


def _swap_ports(src, out, cell, a, b):
    """A copy of a netlist with ports a and b exchanged in its `.subckt cell` line only."""
    text = Path(src).read_text()
    head = re.search(rf"^\.subckt\s+{cell}\s.*$", text, re.M).group(0)
    tok = head.split()
    i, j = tok.index(a), tok.index(b)
    tok[i], tok[j] = tok[j], tok[i]
    Path(out).write_text(text.replace(head, " ".join(tok), 1))
    return out, tok[2:]


@pytest.fixture(scope="module")
def clean_netlists(tmp_path_factory):
    """{cell: (schematic netlist, extracted layout netlist)} of the swap cells, made once."""
    from checks import lvs
    from driverows.extract import magic_extract
    out = {}
    for cell, _, _ in SWAPS:
        d = tmp_path_factory.mktemp(cell)
        out[cell] = (lvs.xschem_netlist(cell, d), magic_extract(cell_gds(cell), cell, d, ports=verilog_ports(cell)))
    return out


def _lvs_cli(*args, path_prefix=None):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    if path_prefix:
        env["PATH"] = f"{path_prefix}:{env['PATH']}"
    return subprocess.run([sys.executable, "-m", "checks.lvs", *map(str, args)], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=900)


SWAP_CASES = [(cell, a, b, side, verdict) for cell, a, b in SWAPS for side in ("schematic", "extracted")
              for verdict in ("past", "inside")]


@pytest.mark.parametrize("cell,a,b,side,verdict", SWAP_CASES,
                         ids=[f"order_{s}-exact-{v}-{c}-{a}_{b}" for c, a, b, s, v in SWAP_CASES])
def test_two_ports_swapped_in_a_subckt_line_fail_lvs(cell, a, b, side, verdict, clean_netlists, tmp_path):
    """Damage (past): a copy of the cell's schematic netlist (or of its extracted layout netlist)
    with ports a and b exchanged in its .subckt line, the devices untouched. netgen pairs pins by
    name and matches; `python -m checks.lvs CELL --schematic|--extracted COPY` must exit 1 naming
    the cell and both orders. Inside: the undamaged netlist given the same way exits 0."""
    src = clean_netlists[cell][0 if side == "schematic" else 1]
    copy = tmp_path / f"{cell}.{side}.spice"
    if verdict == "past":
        _, swapped = _swap_ports(src, copy, cell, a, b)
    else:
        copy.write_text(Path(src).read_text())
    res = _lvs_cli(cell, f"--{side}", copy)
    if verdict == "inside":
        assert res.returncode == 0 and re.search(rf"^{cell}\s+match$", res.stdout, re.M), res.stdout + res.stderr
        return
    assert res.returncode == 1, res.stdout + res.stderr
    what = "schematic" if side == "schematic" else "extracted layout"
    assert (f"{cell}: {what} .subckt pin order {' '.join(swapped)} differs from the Verilog order "
            f"{' '.join(verilog_ports(cell))}") in res.stdout, res.stdout


@pytest.fixture(scope="module")
def swapped_copies(clean_netlists, tmp_path_factory):
    d = tmp_path_factory.mktemp("swapped")
    return {(cell, side): _swap_ports(clean_netlists[cell][k], d / f"{cell}.{side}.spice", cell, a, b)[0]
            for cell, a, b in SWAPS for k, side in enumerate(("schematic", "extracted"))}


@pytest.mark.parametrize("cell", [c for c, _, _ in SWAPS])
def test_the_function_check_does_not_see_a_swapped_subckt(cell, swapped_copies):
    """The function check reads a netlist and connects its bench to the cell's ports by name: on
    the very copies LVS fails above (schematic and extracted, two ports swapped in the .subckt
    line) it passes at tt."""
    from checks import function
    for side in ("schematic", "extracted"):
        res = function._check(cell, None, ("tt",), swapped_copies[(cell, side)], f"swapped_{side}_{cell}", 0.0,
                              cell_gds(cell))
        assert res["ok"], (side, res["corners"])


def test_drc_and_margin_do_not_see_a_swapped_subckt():
    """DRC and the margin checker read a layout (GDS) only, never a netlist, so they cannot take
    the damaged copies: what they read is the cells' layouts between taps, which the damage leaves
    as they are, and they pass them (DRC 0 in every deck, the margin lists empty)."""
    from checks import drc, margin
    layouts = [TEST_DIR / f"{c}__between_taps.gds" for c, _, _ in SWAPS]
    assert drc.failures(drc.run_all([str(g) for g in layouts])) == []
    for g in layouts:
        assert margin.failing(margin.check_gds(g)) == [], g


# ---- W and L in the schematic ------------------------------------------------------------------

@pytest.fixture(scope="module")
def inv_nets(tmp_path_factory):
    """inv_1's and inv_16's schematic netlists and extracted layout netlists, made once."""
    from checks import lvs
    from driverows.extract import magic_extract
    out = {}
    for cell in ("drvhv_inv_1", "drvhv_inv_16"):
        d = tmp_path_factory.mktemp(cell)
        out[cell] = (lvs.xschem_netlist(cell, d), magic_extract(cell_gds(cell), cell, d, ports=verilog_ports(cell)))
    return out


def _scaled(text, device, key, factor):
    """The netlist text with `key` (W or L) of the instance named `device` times factor."""
    line = re.search(rf"^{device} .*$", text, re.M).group(0)
    value = float(re.search(rf"\b{key}=([0-9.]+)", line).group(1))
    return text.replace(line, re.sub(rf"\b{key}=[0-9.]+", f"{key}={value * factor:.6g}", line), 1)


WL_CASES = [(kind, side, verdict) for kind in ("w_schematic", "l_schematic") for side in ("low", "high")
            for verdict in ("past", "inside")]


@pytest.mark.parametrize("kind,side,verdict", WL_CASES, ids=[f"{k}-{s}-{v}" for k, s, v in WL_CASES])
def test_w_and_l_in_the_schematic(kind, side, verdict, inv_nets, tmp_path):
    """Damage: a copy of inv_1's schematic netlist with MN1's W (or L) times 1.011 / 0.989 (past
    the kit's 1 %: LVS fails) or times 1.009 / 0.991 (inside: LVS matches), against the cell's
    extracted layout."""
    from checks import lvs
    cell = "drvhv_inv_1"
    sch, lay = inv_nets[cell]
    copy = tmp_path / f"{cell}.spice"
    copy.write_text(_scaled(sch.read_text(), "XMN1", kind[0].upper(), FACTORS[(side, verdict)]))
    res = lvs.lvs_cell(cell, schematic=copy, extracted=lay, tag=f"{kind}-{side}-{verdict}")
    assert res["ok"] is (verdict == "inside"), res
    if verdict == "past":
        assert res["result"].startswith("MISMATCH device properties") and f" {kind[0]} circuit1:" in res["result"]


# ---- fingers -----------------------------------------------------------------------------------

def _one_finger(text, device, widths):
    """The netlist text with instance `device` (m=N) written as N - len(widths) fingers as drawn
    and one finger of each width in `widths`."""
    line = re.search(rf"^{device} .*$", text, re.M).group(0)
    n = int(re.search(r"\bm=(\d+)", line).group(1))
    rest = [re.sub(r"\bm=\d+", f"m={n - len(widths)}", line)]
    rest += [re.sub(r"\bm=\d+", "m=1", re.sub(r"\bW=[0-9.]+", f"W={w:.6g}", line.replace(device, f"{device}w{k}", 1)))
             for k, w in enumerate(widths)]
    return text.replace(line, "\n".join(rest), 1)


FINGER_CASES = [(side, verdict) for side in ("low", "high") for verdict in ("past", "inside")]


@pytest.mark.parametrize("side,verdict", FINGER_CASES, ids=[f"finger_schematic-{s}-{v}" for s, v in FINGER_CASES])
def test_one_finger_in_the_schematic(side, verdict, inv_nets, tmp_path):
    """Damage: a copy of inv_16's schematic netlist whose nfet (W 0.69 um, m=16) has one of its
    sixteen fingers 1.1 % wider or narrower (past: LVS fails) or 0.9 % (inside: LVS matches);
    the other fifteen as drawn. netgen with the kit's setup adds the fingers' W and would compare
    the sums (0.07 % apart); LVS compares each finger."""
    from checks import lvs
    cell = "drvhv_inv_16"
    sch, lay = inv_nets[cell]
    assert re.search(r"^XMN1 .* W=0\.69 .*\bm=16\b", sch.read_text(), re.M)
    copy = tmp_path / f"{cell}.spice"
    copy.write_text(_one_finger(sch.read_text(), "XMN1", [0.69 * FACTORS[(side, verdict)]]))
    res = lvs.lvs_cell(cell, schematic=copy, extracted=lay, tag=f"finger_schematic-{side}-{verdict}")
    assert res["ok"] is (verdict == "inside"), res


@pytest.mark.parametrize("widths", [[0.79], [0.99, 0.39]], ids=["15x0.69+0.79", "14x0.69+0.99+0.39"])
def test_fingers_with_the_sum_kept_fail_lvs_but_pass_the_kits_setup(widths, inv_nets, tmp_path):
    """Damage: inv_16's nfet with one finger 0.10 um wider (15 x 0.69 + 0.79), and with two fingers
    changed keeping the total (14 x 0.69 + 0.99 + 0.39). netgen with the kit's setup as it stands
    (parallel fingers summed) matches both; LVS, which compares each finger, fails both."""
    from checks import lvs
    cell = "drvhv_inv_16"
    sch, lay = inv_nets[cell]
    copy = tmp_path / f"{cell}.spice"
    copy.write_text(_one_finger(sch.read_text(), "XMN1", widths))
    summed = lvs.run_netgen(lay, copy, cell, cell, tmp_path, lvs.kit_setup())
    assert lvs.netgen_match(summed), "the kit's setup was expected to sum the fingers"
    res = lvs.lvs_cell(cell, schematic=copy, extracted=lay, tag=f"finger_sum_{len(widths)}")
    assert not res["ok"] and res["result"].startswith("MISMATCH device properties"), res


# ---- W and L in the layout ---------------------------------------------------------------------

def _nfet_row(c):
    """The cell's nfet diffusion (its lowest diff shape) and the gates over it [(x0, x1, poly y0)]
    left to right."""
    diff = min((p for p in c.polygons if (p.layer, p.datatype) == DIFF), key=lambda p: p.bounding_box()[0][1])
    (dx0, dy0), (dx1, dy1) = diff.bounding_box()
    gates = []
    for p in c.polygons:
        (x0, y0), (x1, y1) = p.bounding_box()
        if (p.layer, p.datatype) == POLY and y0 < dy0 and y1 > dy1 and dx0 < x0 and x1 < dx1:
            gates.append((x0, x1, y0))
    return diff, sorted(gates)


def _edit(src, cell, out, edit):
    lib = gdstk.read_gds(str(src))
    c = {k.name: k for k in lib.cells}[cell]
    edit(c)
    lib.write_gds(str(out))
    return out


def widen_nfet_w(src, cell, out, dw):
    """The nfet diffusion of a one-finger cell raised by dw um at its top edge (the side away
    from the poly end caps): W 0.69 -> 0.69 + dw."""
    def edit(c):
        diff, gates = _nfet_row(c)
        assert len(gates) == 1, gates
        (x0, _), (x1, y1) = diff.bounding_box()
        c.add(gdstk.rectangle((x0, y1), (x1, round(y1 + dw, 3)), layer=DIFF[0], datatype=DIFF[1]))
    return _edit(src, cell, out, edit)


def widen_nfet_l(src, cell, out, left, right):
    """The nfet gate's poly of a one-finger cell widened by `left` and `right` um on its two
    sides, from the poly's lower end to as far past the diffusion's top as the end cap below:
    L 0.50 -> 0.50 + left + right, the pfet gate above as drawn."""
    def edit(c):
        diff, gates = _nfet_row(c)
        assert len(gates) == 1, gates
        (_, dy0), (_, dy1) = diff.bounding_box()
        x0, x1, py0 = gates[0]
        top = round(dy1 + (dy0 - py0), 3)
        for a, b in ((x0 - left, x0), (x1, x1 + right)):
            if b > a:
                c.add(gdstk.rectangle((round(a, 3), py0), (round(b, 3), top), layer=POLY[0], datatype=POLY[1]))
    return _edit(src, cell, out, edit)


def notch_nfet_finger(src, cell, out, finger, dw):
    """One finger of a multi-finger nfet narrowed by dw um: a notch of the diffusion's top edge
    under that gate only (W 0.69 -> 0.69 - dw on that finger)."""
    def edit(c):
        diff, gates = _nfet_row(c)
        x0, x1, _ = gates[finger]
        y1 = diff.bounding_box()[1][1]
        c.remove(diff)
        c.add(*gdstk.boolean(diff, gdstk.rectangle((x0, round(y1 - dw, 3)), (x1, y1 + 1)), "not",
                             layer=DIFF[0], datatype=DIFF[1]))
    return _edit(src, cell, out, edit)


# (kind, verdict): the edit and the extracted value of the damaged device
LAYOUT_CASES = {("w_layout", "past"): (lambda s, o: widen_nfet_w(s, "drvhv_inv_1", o, 0.01), "w", 0.70),
                ("w_layout", "inside"): (lambda s, o: widen_nfet_w(s, "drvhv_inv_1", o, 0.005), "w", 0.695),
                ("l_layout", "past"): (lambda s, o: damage.lengthen_gate(s, "drvhv_inv_1", o, 0.01), "l", 0.51),
                ("l_layout", "inside"): (lambda s, o: damage.lengthen_gate(s, "drvhv_inv_1", o, 0.005), "l", 0.505)}


@pytest.fixture(scope="module")
def layout_copies(tmp_path_factory):
    """{(kind, verdict): copy of inv_1 between taps with the damage} (DRC reads the layout in
    context, LVS the damaged cell inside it)."""
    d = tmp_path_factory.mktemp("layout")
    src = TEST_DIR / "drvhv_inv_1__between_taps.gds"
    return {k: edit(src, d / f"drvhv_inv_1_{k[0]}_{k[1]}__between_taps.gds") for k, (edit, _, _) in LAYOUT_CASES.items()}


@pytest.mark.parametrize("kind,verdict", list(LAYOUT_CASES), ids=[f"{k}-high-{v}" for k, v in LAYOUT_CASES])
def test_w_and_l_in_the_layout(kind, verdict, layout_copies):
    """Damage: a copy of inv_1 (between taps) with its nfet's diffusion raised 10 nm (W 0.69 ->
    0.70, +1.4 %: LVS fails) or 5 nm (0.695, +0.7 %: matches), or its nfet gate drawn 10 nm
    longer on the drain side with the drain's cut column moved 10 nm out and the diffusion's end
    with it (damage.lengthen_gate: L 0.50 -> 0.51, +2 %: fails) or 5 nm (0.505, +1.0 % of the
    pair's mean 0.995 %: matches). Magic extracts exactly those values."""
    from checks import lvs
    cell = "drvhv_inv_1"
    _, key, value = LAYOUT_CASES[(kind, verdict)]
    res = lvs.lvs_cell(cell, gds=layout_copies[(kind, verdict)], tag=f"{kind}-{verdict}")
    extracted = (Path(res["report"]).parent / f"{cell}.lay.spice").read_text()
    nfet = re.search(r"^X\S+ .*nfet_g5v0d10v5 .*$", extracted, re.M).group(0)
    assert float(re.search(rf"\b{key}=([0-9.]+)", nfet).group(1)) == pytest.approx(value), nfet
    assert res["ok"] is (verdict == "inside"), res


def test_drc_passes_the_w_and_l_layout_copies(layout_copies):
    """The W and L copies above are clean in all three DRC decks and pass the margin checker (its
    lists empty, nothing below deck), and the function check passes the past ones (a 2 % longer
    gate or a 1.4 % wider one still switches): LVS alone fails the past copies."""
    from checks import drc, function, margin
    copies = [str(p) for p in layout_copies.values()]
    assert drc.failures(drc.run_all(copies)) == []
    for (kind, verdict), g in layout_copies.items():
        assert margin.failing(margin.check_gds(g)) == [], (kind, verdict)
        if verdict == "past":
            assert function._check("drvhv_inv_1", None, ("tt",), None, f"fn_{kind}", 0.0, g)["ok"]


def test_a_longer_gate_with_its_contacts_left_is_a_margin_item(tmp_path):
    """Why the L copies move the drain's cut column: every gate side in the library faces its cut
    column exactly licon.11's relaxed 0.075 um away (the pitch is L + 2 licon.11 + licon.1), so
    inv_1's nfet gate widened 5 nm each side with the cuts left where they are (L 0.51) has them
    0.07 um from the gate: the margin checker lists exactly those (licon.11), at or above the
    deck's 0.055 um."""
    from checks import margin
    g = widen_nfet_l(TEST_DIR / "drvhv_inv_1__between_taps.gds", "drvhv_inv_1",
                     tmp_path / "drvhv_inv_1_wide_gate__between_taps.gds", 0.005, 0.005)
    res = margin.check_gds(g)
    assert res["below"] == [] and res["a"] and {x[0] for x in res["a"]} == {"licon.11"}, res
    assert all(x[1] == pytest.approx(0.07) for x in res["a"]), res["a"]
    assert margin.failing(res) == res["a"]


def test_one_finger_narrowed_in_the_layout_fails_lvs(tmp_path):
    """Damage: a copy of inv_16 (between taps) with one of its sixteen nfet fingers 10 nm
    narrower (a notch of the diffusion under that gate: W 0.69 -> 0.68 on that finger, the sum
    -0.09 %): LVS fails it. No one-finger change here is DRC-clean: the diffusion runs on into
    the neighbours' source/drain, 0.32 um between gates, and a step in it needs 0.25 um of
    overhang (poly.7) plus 0.075 um from the next gate (poly.4): DRC flags this copy too."""
    from checks import drc, lvs
    cell = "drvhv_inv_16"
    out = notch_nfet_finger(TEST_DIR / f"{cell}__between_taps.gds", cell,
                            tmp_path / f"{cell}_notch__between_taps.gds", 7, 0.01)
    res = lvs.lvs_cell(cell, gds=out, tag="finger_layout_notch")
    assert not res["ok"] and "w circuit1: 0.68" in res["result"], res
    assert drc.failures(drc.run_all([str(out)])), "a one-finger notch was expected to break poly.4"


# ---- a netgen that cannot run --------------------------------------------------------------------

NETGEN_STUBS = {
    "exits_1_writing_nothing": "exit 1\n",
    "exits_0_writing_nothing": "exit 0\n",
    "exits_0_with_a_cut_short_report": 'for last; do :; done\nprintf "Subcircuit summary:\\n" > "$last"\nexit 0\n',
}


@pytest.mark.parametrize("name", list(NETGEN_STUBS))
def test_a_netgen_that_cannot_run_is_exit_2(name, tmp_path):
    """A stand-in `netgen` first on PATH that exits 1 without writing, exits 0 without writing, or
    writes a report without its final result: `python -m checks.lvs drvhv_inv_1` exits 2 with one
    error line naming netgen, never a MISMATCH a damage test would count as caught."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    stub = bin_dir / "netgen"
    stub.write_text("#!/bin/sh\n" + NETGEN_STUBS[name])
    stub.chmod(stub.stat().st_mode | stat.S_IXUSR)
    res = _lvs_cli("drvhv_inv_1", path_prefix=bin_dir)
    assert res.returncode == 2, res.stdout + res.stderr
    errors = [ln for ln in res.stderr.splitlines() if ln.strip()]
    assert len(errors) == 1 and errors[0].startswith("error: ") and "netgen" in errors[0], res.stderr
    assert "MISMATCH" not in res.stdout and "Traceback" not in res.stderr
