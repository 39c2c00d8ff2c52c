"""The margin checker's cut coverage (list (c)), gate contacts (list (d)) and below-deck items,
and the inputs it cannot use.

- Coverage: a licon must lie whole inside li1 and inside diff, tap or poly; an mcon inside li1
  and met1; a via inside met1 and met2. The escape it closes: the li1 strap over the inner node
  of a series stack deleted (its two licon cuts left without li1) passes Magic drc(full),
  sky130A_mr.drc and the FEOL lydrc, and the circuit does not change; the margin checker must
  fail it. Limit cases on synthetic layouts: the covering layer's edge on the cut's edge
  passes, one 0.005 um grid step short of it fails, on each of the cut's four sides.
- Gate contacts: a poly crossing both rows holds two stacked poly contacts, a poly over one
  row one (what the cells are drawn with; README states the counts).
- Below deck: a shape one grid step under a rule's deck minimum fails the checker (exit 1),
  for every check kind.
- A report path it cannot write or a rule row it needs missing: exit 2, one line naming it,
  before any layout is read."""
import os
import subprocess
import sys

import klayout.db as db
import pytest

from checks import damage, drc, margin
from driverows import BUILD_DIR, ROOT, DriverowsError
from driverows.tech import load_layers
from test_10d_block_gate_limits import GRID, MARGIN, margin_gds

LM = load_layers()
ENV = dict(os.environ, PYTHONPATH=str(ROOT))


def _gds(path, shapes):
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("m")
    for layer, (x0, y0, x1, y1) in shapes:
        top.shapes(ly.layer(*LM[(layer, "drawing")])).insert(
            db.DBox(round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    ly.write(str(path))
    return path


def _margin_cli(*args):
    return subprocess.run([sys.executable, "-m", "checks.margin", *map(str, args)], cwd=ROOT, env=ENV,
                          capture_output=True, text=True, timeout=600)


# ---- list (c): cuts covered whole ---------------------------------------------------------

# kind -> (cut layer, cut size um, the layer under test, the other layers of a legal stack)
CUT_STACKS = {"licon_li1": ("licon1", 0.17, "li1", ["diff"]),
              "licon_lower": ("licon1", 0.17, None, ["li1"]),        # the lower layer: diff, tap or poly
              "mcon_li1": ("mcon", 0.17, "li1", ["met1"]),
              "mcon_met1": ("mcon", 0.17, "met1", ["li1"]),
              "via_met1": ("via", 0.15, "met1", ["met2"]),
              "via_met2": ("via", 0.15, "met2", ["met1"])}
SIDES = ("left", "right", "bottom", "top")
COVER_CASES = [(k, c) for k in CUT_STACKS for c in ("past", "inside", "one_bad")]


def _stack(ox, cut, size, layer, others, side, enc):
    """One cut at (ox, 0), the `others` 0.2 beyond it all round, `layer` 0.2 beyond it except on
    `side`, where its edge is `enc` beyond the cut's edge (0: on it; -GRID: one step short)."""
    x0, y0, x1, y1 = ox, 0.0, ox + size, size
    grow = {s: 0.2 for s in SIDES}
    grow[side] = enc
    shapes = [(cut, (x0, y0, x1, y1))] + [(o, (x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)) for o in others]
    return shapes + [(layer, (x0 - grow["left"], y0 - grow["bottom"], x1 + grow["right"], y1 + grow["top"]))]


def test_cover_table_is_the_rule_text():
    """COVER holds the kit's licon.4 text (licon over li1 and poly, tap or diff), ct.4 and m1.4
    (mcon under li1 and met1), via.4a and m2.via (via under met1 and met2): the gate's spec."""
    assert {k: (c, l) for k, c, l in margin.COVER} == {
        "licon_li1": ("licon", "li"), "licon_lower": ("licon", "lower"), "mcon_li1": ("mcon", "li"),
        "mcon_met1": ("mcon", "met1"), "via_met1": ("via", "met1"), "via_met2": ("via", "met2")}


@pytest.mark.parametrize("kind, case", COVER_CASES, ids=[f"{k}-low-{c}" for k, c in COVER_CASES])
def test_cut_cover_at_its_limit(kind, case, tmp_path):
    """Damage: the covering layer's edge one grid step (0.005 um) inside the cut's edge, on each
    side in turn (for licon_lower, with diff, tap and poly as the lower layer): that cut alone is
    listed under its kind. Inside: the edge on the cut's edge is not listed. One bad: three cuts,
    the middle one short by a step: it alone is listed, at its place."""
    cut, size, layer, others = CUT_STACKS[kind]
    lowers = ["diff", "tap", "poly"] if layer is None else [layer]
    enc = 0.0 if case == "inside" else -GRID
    for lower in lowers:
        for side in SIDES:
            shapes = _stack(0.0, cut, size, lower, others, side, enc)
            if case == "one_bad":
                shapes += _stack(-5.0, cut, size, lower, others, side, 0.0) + \
                    _stack(5.0, cut, size, lower, others, side, 0.0)
            res = margin.check_gds(_gds(tmp_path / f"{lower}_{side}.gds", shapes), "m")
            if case == "inside":
                assert res["cover"] == [], (lower, side, res["cover"])
                continue
            assert [c[0] for c in res["cover"]] == [kind], (lower, side, res["cover"])
            x = float(res["cover"][0][1].strip("()").split(",")[0])
            assert 0.0 <= x <= size, (lower, side, res["cover"])
            assert margin.failing(res)


def _cell_copy(cell):
    return BUILD_DIR / "test" / f"{cell}__between_taps.gds"


@pytest.mark.parametrize("cell", ["drvhv_nand2_1", "drvhv_nor2_1"])
def test_deleted_inner_strap_fails_only_the_margin_checker(cell, tmp_path):
    """Damage: the li1 strap over the inner node of the cell's series stack deleted from a copy
    of the cell between taps (its licon cuts stay, no li1 over them). The three DRC decks, run on
    that one layout through checks/drc.py, give 0 markers (the escape); the margin checker lists
    each uncovered cut under licon_li1, at its place, and exits 1. The undamaged layout passes."""
    src = _cell_copy(cell)
    out, cuts = damage.delete_inner_strap(src, cell, tmp_path / f"{cell}__between_taps.gds")
    assert len(cuts) >= 2, cuts
    for check in drc.CHECKS:
        row = drc.run_check(str(out), check)
        assert row["count"] == 0, row           # no deck sees it: the check below is the only one
    res = margin.check_gds(out)
    (offset,) = _instance_x(src, cell)          # the cell's place in the row (at y 0)
    want = sorted(f"({x + offset:.3f}, {y:.3f})" for x, y in cuts)
    assert sorted(w for k, w in res["cover"] if k == "licon_li1") == want, res["cover"]
    assert {k for k, _ in res["cover"]} == {"licon_li1"}, res["cover"]
    proc = _margin_cli(out)
    assert proc.returncode == 1 and "licon_li1" in proc.stdout, proc.stdout + proc.stderr
    clean = margin.check_gds(src)
    assert not margin.failing(clean), margin.failing(clean)


def _instance_x(gds, cell):
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    return [i.dcplx_trans.disp.x for i in top.each_inst() if ly.cell(i.cell_index).name == cell]


# ---- list (d): poly contacts per gate -------------------------------------------------------

GATE_CASES = [(k, c) for k in ("two_row", "one_row") for c in ("past", "inside", "one_bad")]


def _gate(ox, rows, cuts):
    """A poly 0.5 wide crossing `rows` diffusions (the nfet row, and the pfet row 1.6 above it),
    with `cuts` poly-licon cuts stacked in the gap above the nfet, 0.36 apart."""
    shapes = [("diff", (ox - 0.5, 0.0, ox + 1.0, 0.69))]
    top = 0.69 + 0.13 + 0.36 * max(cuts, 1) + 0.13
    if rows == 2:
        shapes.append(("diff", (ox - 0.5, top + 0.4, ox + 1.0, top + 1.4)))
    shapes.append(("poly", (ox, -0.13, ox + 0.5, top + (1.53 if rows == 2 else 0.0))))
    for i in range(cuts):
        y = 0.69 + 0.13 + 0.05 + 0.36 * i
        shapes.append(("licon1", (ox + 0.165, y, ox + 0.335, y + 0.17)))
    return shapes


@pytest.mark.parametrize("kind, case", GATE_CASES, ids=[f"{k}-low-{c}" for k, c in GATE_CASES])
def test_gate_contacts_at_their_limit(kind, case, tmp_path):
    """A poly crossing both rows is drawn with two stacked poly contacts, a poly over one row with
    one. Damage: one cut fewer (1 on a two-row poly, 0 on a one-row poly): that gate alone is
    listed. Inside: the drawn count. One bad: three gates, the middle one short of a cut."""
    rows, drawn = (2, 2) if kind == "two_row" else (1, 1)
    n = drawn if case == "inside" else drawn - 1
    shapes = _gate(0.0, rows, n)
    if case == "one_bad":
        shapes += _gate(-5.0, rows, drawn) + _gate(5.0, rows, drawn)
    res = margin.check_gds(_gds(tmp_path / "g.gds", shapes), "m")
    if case == "inside":
        assert res["gates"] == [], res["gates"]
        return
    assert [(g[0], g[2], g[3]) for g in res["gates"]] == [("gate contacts", n, drawn)], res["gates"]
    assert 0.0 <= float(res["gates"][0][1].strip("()").split(",")[0]) <= 0.5, res["gates"]


# ---- below deck -----------------------------------------------------------------------------

@pytest.mark.parametrize("kind", sorted(MARGIN))
def test_below_deck_fails_the_margin_checker(kind, tmp_path):
    """Damage: one shape of each check kind one grid step under its rule's deck minimum (the
    shapes of test_10d's limit cases). It is listed under below deck with its rule and the
    checker exits 1: no item below the deck minimum is left to the decks alone."""
    from driverows.rules import load_deck_rows
    rule, draw = MARGIN[kind]
    deck = load_deck_rows()[rule]["deck_min"]
    gds = margin_gds(tmp_path / "m.gds", draw(deck - GRID, 0.0))
    res = margin.check_gds(gds, "m")
    assert res["a"] == [] and {b[0] for b in res["below"]} == {rule}, res
    proc = _margin_cli(f"{gds}:m")
    assert proc.returncode == 1 and rule in proc.stdout, proc.stdout + proc.stderr


# ---- inputs it cannot use -------------------------------------------------------------------

def _unwritable(tmp_path):
    """{case: report path the checker cannot write}: under a regular file, a directory, and
    (when not root, who writes anyway) a directory without write permission."""
    afile = tmp_path / "afile"
    afile.write_text("x")
    folder = tmp_path / "folder.md"
    folder.mkdir()
    cases = {"under a file": afile / "margin.md", "directory": folder}
    if os.geteuid() != 0:
        ro = tmp_path / "ro"
        ro.mkdir()
        ro.chmod(0o500)
        cases["read-only folder"] = ro / "margin.md"
    return cases


def test_margin_report_path_it_cannot_write_exits_2_before_running(tmp_path):
    """--report on a path it cannot write: exit 2, one line naming the path, and no layout is
    checked (nothing on stdout): the check is made before the work, not after."""
    gds = _cell_copy("drvhv_inv_1")
    for case, path in _unwritable(tmp_path).items():
        proc = _margin_cli("--report", path, gds)
        lines = proc.stderr.strip().splitlines()
        assert proc.returncode == 2 and len(lines) == 1 and str(path) in lines[0], (case, proc.stderr)
        assert proc.stdout == "", (case, proc.stdout)


def test_margin_refuses_a_rule_table_without_a_row_it_checks(monkeypatch, capsys):
    """A rule table that lost a row the checker checks (li.5) is an error naming the table and
    the rule (exit 2), never a check skipped."""
    from driverows.rules import load_deck_rows
    rows = dict(load_deck_rows())
    del rows["li.5"]
    with pytest.raises(DriverowsError, match=r"rules\.yaml: no row for li\.5"):
        margin.needed_rows(rows)
    monkeypatch.setattr(margin, "load_deck_rows", lambda: rows)
    assert margin.main([str(_cell_copy("drvhv_inv_1"))]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "li.5" in err[0], err
