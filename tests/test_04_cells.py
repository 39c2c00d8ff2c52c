"""Every registered cell has all its views, and the committed LEF is what the layout gives."""
import shutil
import subprocess

import pytest
import yaml

from driverows import DESIGN_DIR, ROOT, registry
from driverows.build import cell_gds
from driverows.lef import antenna_areas, lef_text, read_cell_shapes

CELLS = registry.cell_names()


def _committed(path):
    """The file as committed (git HEAD). A file not in HEAD, or no git checkout, fails naming the
    file: the work tree's copy is what `make` just wrote, so comparing it would prove nothing."""
    rel = path.relative_to(ROOT)
    res = subprocess.run(["git", "show", f"HEAD:{rel}"], cwd=ROOT, capture_output=True, text=True)
    if res.returncode != 0:
        pytest.fail(f"{rel}: not in git HEAD ({res.stderr.strip() or f'git exit {res.returncode}'})")
    return res.stdout


VIEWS = (".py", ".sch", ".sym", ".v", ".md", ".yaml", ".lef")


def test_registry_has_the_foundation_cells():
    assert {"drvhv_tap", "drvhv_fill_1", "drvhv_fill_2", "drvhv_fill_4"} <= set(CELLS)


@pytest.mark.parametrize("cell", CELLS)
def test_cell_has_every_view(cell):
    missing = [v for v in VIEWS if not (DESIGN_DIR / f"{cell}{v}").is_file()]
    assert not missing, f"{cell} lacks {missing}"
    spec = yaml.safe_load((DESIGN_DIR / f"{cell}.yaml").read_text())
    assert spec["name"] == cell


@pytest.mark.parametrize("rel", ["design/DRVHV_SKY130A/drvhv_not_a_cell.lef", ".venv/.stamp"])
def test_committed_fails_on_a_file_not_in_head(rel):
    """A file missing from HEAD is a failure naming it, never the work tree's copy: .venv/.stamp
    exists in the work tree (ignored, never committed), where the old fallback read it and passed."""
    assert (ROOT / rel).exists() == (rel == ".venv/.stamp")
    with pytest.raises(pytest.fail.Exception, match=rel):
        _committed(ROOT / rel)


def test_committed_reads_head():
    committed = _committed(DESIGN_DIR / "drvhv_inv_1.lef")
    assert committed.startswith("VERSION") and "MACRO drvhv_inv_1" in committed


@pytest.mark.parametrize("cell", CELLS)
def test_committed_lef_equals_layout_lef(cell, row):
    meta = registry.load(cell).CELL
    fresh = lef_text(meta, read_cell_shapes(cell_gds(cell), cell), row.site_name, antenna_areas(cell_gds(cell), meta))
    # `make` rewrites design/*.lef, so "committed" is the file in git's HEAD, not the work tree
    committed = _committed(DESIGN_DIR / f"{cell}.lef")
    assert committed == fresh, f"{cell}.lef: regenerated LEF differs from the committed one"
    assert f"SITE {row.site_name} ;" in committed
    assert ("CLASS CORE WELLTAP ;" if meta["class"] == "WELLTAP" else "CLASS CORE") in committed
    assert "USE POWER ;" in committed and "USE GROUND ;" in committed


@pytest.mark.parametrize("cell", CELLS)
def test_lef_pins_sit_on_the_layout_shapes(cell):
    from checks import lef_layout
    bad = lef_layout.check(cell, (DESIGN_DIR / f"{cell}.lef").read_text(), cell_gds(cell))
    assert not bad, "\n".join(bad)


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("define", [[], ["-DUSE_POWER_PINS"]])
def test_verilog_model_compiles(cell, define, tmp_path):
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog not on PATH"
    res = subprocess.run([iverilog, *define, "-o", str(tmp_path / "a.out"), str(DESIGN_DIR / f"{cell}.v")],
                         capture_output=True, text=True)
    assert res.returncode == 0, res.stderr


@pytest.mark.parametrize("cell", [c for c in CELLS if registry.load(c).CELL.get("inputs")])
def test_signal_pins_are_li1_on_tracks(cell, row):
    meta = registry.load(cell).CELL
    shapes = read_cell_shapes(cell_gds(cell), cell)
    for net in list(meta["inputs"]) + list(meta["outputs"]):
        (layer, ((x0, _), (x1, _))), = shapes["pins"][net]
        assert layer == "li1"
        centre = round((x0 + x1) / 2 * 1000)
        assert (centre - row.site_w // 2) % row.li1_pitch == 0, f"{net} off the li1 tracks"


def test_every_cell_fits_between_a_blocks_taps(row):
    """A cell wider than the run between two taps (2 x latchup.2 less a tap: 22.56 um) would
    never be placed; the scan flop is drawn on split and half columns to stay inside it.
    Damage: the scan flop one site too wide is listed."""
    from driverows import arrays
    from driverows.lef import read_cell_shapes
    widths = {}
    for c in CELLS:
        (x0, _), (x1, _) = read_cell_shapes(cell_gds(c), c)["boundary"]
        widths[c] = round((x1 - x0) * 1000)
    assert not arrays.too_wide(row, widths)
    assert arrays.widest_cell(row) == 22560
    damaged = dict(widths, drvhv_sdfrtp_1=arrays.widest_cell(row) + row.site_w)
    assert list(arrays.too_wide(row, damaged)) == ["drvhv_sdfrtp_1"]
