"""The checks' own inputs: every check given a GDS it cannot use (missing, unreadable, empty,
random bytes, cut short, a top cell without shapes) exits 2 with one line on stderr naming the
file; and the DRC batch gives each marker to the layout it falls on."""
import os
import subprocess
import sys

import gdstk
import pytest

from driverows import BUILD_DIR, ROOT

CELL = "drvhv_inv_1"
TAP_ROW = BUILD_DIR / "test" / "drvhv_tap__between_taps.gds"


def _bad_inputs(tmp):
    """{case: (path, words the message must hold)}, all written under tmp."""
    missing = tmp / "missing.gds"
    folder = tmp / "folder.gds"
    folder.mkdir()
    empty = tmp / "empty.gds"
    empty.write_bytes(b"")
    noise = tmp / "noise.gds"
    noise.write_bytes(bytes(range(256)) * 8)           # fixed "random" bytes: reproducible
    truncated = tmp / "truncated.gds"
    truncated.write_bytes(TAP_ROW.read_bytes()[:600])  # a real GDS cut short: header fine, body not
    shapeless = tmp / "shapeless.gds"
    lib = gdstk.Library()
    c = lib.new_cell(CELL)
    c.add(gdstk.Label("A", (0, 0), layer=67, texttype=5))   # a label is no shape
    lib.write_gds(str(shapeless))
    cases = {"missing": (missing, "no such file"), "directory": (folder, "not a regular file"),
             "empty": (empty, "empty file"), "random bytes": (noise, "not a GDSII stream"),
             "truncated": (truncated, "corrupt GDS"), "no shapes": (shapeless, "holds no shapes")}
    if os.geteuid() != 0:                               # root reads a mode-000 file anyway
        locked = tmp / "locked.gds"
        locked.write_bytes(TAP_ROW.read_bytes())
        locked.chmod(0)
        cases["unreadable"] = (locked, "unreadable")
    return cases


ENTRIES = {
    "drc": lambda g: ["checks.drc", str(g)],
    "margin": lambda g: ["checks.margin", str(g)],
    "lef_layout": lambda g: ["checks.lef_layout", CELL, "--gds", str(g)],
    "lvs": lambda g: ["checks.lvs", CELL, "--gds", str(g)],
    # the simulating checks: the guard runs before Magic extracts anything
    "function": lambda g: ["checks.function", "--corners", "tt", CELL, "--gds", str(g)],
    "oxide": lambda g: ["checks.oxide", "--corners", "tt", CELL, "--gds", str(g)],
    # the routed block's layout checks, given a layout that is no block
    "taps": lambda g: ["checks.taps", str(g)],
    "antenna": lambda g: ["checks.antenna", str(g)],
}


@pytest.mark.parametrize("entry", sorted(ENTRIES))
def test_bad_gds_exits_2_with_one_line(entry, tmp_path):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    for case, (path, words) in _bad_inputs(tmp_path).items():
        proc = subprocess.run([sys.executable, "-m", *ENTRIES[entry](path)], cwd=ROOT, env=env,
                              capture_output=True, text=True, timeout=300)
        lines = proc.stderr.strip().splitlines()
        assert proc.returncode == 2, f"{entry} / {case}: exit {proc.returncode}\n{proc.stderr}"
        assert len(lines) == 1, f"{entry} / {case}: stderr is not one line:\n{proc.stderr}"
        assert str(path) in lines[0] and words in lines[0], f"{entry} / {case}: {lines[0]}"


def test_guard_passes_the_real_layouts():
    from checks import drc, gds_input
    for g in drc.default_layouts():
        gds_input.read_gds(g)


# --- DRC batch -------------------------------------------------------------------------------
def test_marker_outside_every_layout_belongs_to_the_batch():
    from checks import drc
    places = [("a", (-10.0, -10.0, 15.0, 16.0)), ("b", (15.0, -10.0, 40.0, 16.0))]
    got = drc.attribute([("r1", (1.0, 1.0, 2.0, 2.0)), ("r1", (20.0, 1.0, 21.0, 2.0)),
                         ("r2", (14.0, 1.0, 16.0, 2.0)),       # straddles a and b
                         ("r3", (100.0, 100.0, 101.0, 101.0))], places)
    assert got == {"a": {"r1": 1}, "b": {"r1": 1}, "batch": {"r2": 1, "r3": 1}}


def test_batch_places_layouts_apart(tmp_path):
    from checks import drc
    layouts = drc.default_layouts()
    layouts = [g for g in layouts if drc.batchable(g)][:12]
    places = drc.build_batch(layouts, tmp_path / "batch.gds")
    for i, (_, a) in enumerate(places):
        for _, b in places[i + 1:]:   # grown boxes may touch, never overlap: the gap is kept
            assert a[2] <= b[0] + 1e-6 or b[2] <= a[0] + 1e-6 or a[3] <= b[1] + 1e-6 or b[3] <= a[1] + 1e-6
    lib = gdstk.read_gds(str(tmp_path / "batch.gds"))
    assert [c.name for c in lib.top_level()] == [drc.BATCH_TOP]


def test_damaged_layouts_in_the_batch_are_attributed_to_themselves(tmp_path):
    """Two damaged tap rows (one Magic and lydrc catch, one mr and lydrc catch) among clean
    layouts: each deck's markers land on the damaged copy, the clean layouts stay 0, nothing
    is left to 'batch'; mr and lydrc give each copy the same counts as a run of it alone."""
    from checks import damage, drc
    nwell = damage.cut_nwell_to_ptap_spacing(TAP_ROW, "drvhv_tap", tmp_path / "nwell_cut__between_taps.gds",
                                             short_by=0.35)   # 0.08 um: below Magic's 0.13 too
    hvi = damage.remove_hvi_under_ntap(TAP_ROW, "drvhv_tap", tmp_path / "hvi_cut__between_taps.gds")
    clean = [str(BUILD_DIR / "test" / f"{c}__between_taps.gds") for c in ("drvhv_inv_1", "drvhv_nand2_1")] + \
        [str(BUILD_DIR / "prim" / "NCH_1C1F0_NF1__between_taps.gds"), str(TAP_ROW)]
    # damaged copies second and fourth: a wrong unit would move their markers off their boxes
    layouts = [clean[0], str(nwell), clean[1], str(hvi), clean[2], clean[3]]
    res = {(r["layout"], r["check"]): r for r in drc.run_all(layouts, jobs=4)}
    assert not [k for k in res if k[0] == "batch"], [res[k] for k in res if k[0] == "batch"]
    for g in clean:
        name = os.path.basename(g)[:-4]
        assert all(res[(name, c)]["count"] == 0 for c in drc.CHECKS), [res[(name, c)] for c in drc.CHECKS]
    assert res[("nwell_cut__between_taps", "magic")]["count"] > 0
    assert res[("nwell_cut__between_taps", "lydrc")]["count"] > 0
    assert res[("hvi_cut__between_taps", "mr")]["count"] > 0
    assert res[("hvi_cut__between_taps", "lydrc")]["count"] > 0
    for g in (nwell, hvi):
        for check in ("mr", "lydrc"):
            alone = drc.run_check(str(g), check)
            assert res[(g.stem, check)]["detail"] == alone["detail"], (g.stem, check)


@pytest.mark.parametrize("vdd, words", [("7", "outside"), ("0", "outside"), ("five", "not a number")])
def test_function_check_refuses_a_supply_outside_the_rating(vdd, words):
    """checks.function --vdd (the 5 V corners of `make corners`): a supply it cannot use is one
    error line and exit 2, before any simulation."""
    res = subprocess.run([sys.executable, "-m", "checks.function", "--vdd", vdd, CELL], cwd=ROOT,
                         capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(ROOT)})
    assert res.returncode == 2 and res.stderr.startswith("error:") and words in res.stderr, res.stderr
    assert len(res.stderr.strip().splitlines()) == 1
