"""Row template: SITE, tracks, rails and band heights that make any two cells abut."""
import numpy as np
import pytest

from driverows import DriverowsError, registry


def test_site_and_tracks(row):
    assert (row.site_w, row.height) == (480, 5920)
    ys = list(row.routing_grid.hgrid.elements)
    assert len(ys) == 16 and all(b - a == 370 for a, b in zip(ys, ys[1:]))
    assert row.routing_grid.vgrid.elements[0] == row.site_w // 2  # li1 pin track at site centre
    assert (row.placement_grid.width, row.placement_grid.height) == (480, 5920)


def test_every_cell_sits_on_the_site_with_rails_on_its_edges(row):
    for name in registry.cell_names():
        dsn = registry.generate(name, row)
        w, h = dsn.params["width"], dsn.params["height"]
        assert w % row.site_w == 0 and h == row.height, name
        rects = {k: np.asarray(r.xy) for k, r in dsn.rects.items()}
        assert rects["rail_VGND"].tolist() == [[0, -row.rail_w // 2], [w, row.rail_w // 2]]
        assert rects["rail_VPWR"].tolist() == [[0, h - row.rail_w // 2], [w, h + row.rail_w // 2]]
        # fixed band heights: what makes abutment and row flipping safe
        assert rects["nwell"][0][1] == row.nwell_bottom and rects["nwell"][1][1] == h + row.nwell_ext
        assert rects["hvi"].tolist() == [[0, 0], [w, h + row.nwell_ext]]
        for k in ("implant_lower", "implant_upper"):
            if k in rects:
                assert rects[k][0][0] == 0 and rects[k][1][0] == w
        # nothing but the shared rails, wells and hvi crosses the cell's side edges
        for k, xy in rects.items():
            assert xy[0][0] >= 0 and xy[1][0] <= w, (name, k)


def test_unknown_cell_is_one_clear_error():
    with pytest.raises(DriverowsError, match="unknown cell 'drvhv_nand9_1'"):
        registry.load("drvhv_nand9_1")


def test_missing_pdk_root_is_one_clear_error(monkeypatch):
    from driverows.tech import pdk_root
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(DriverowsError, match="PDK_ROOT is not set"):
        pdk_root()


def test_build_cli_unknown_cell_writes_nothing(tmp_path, monkeypatch, capsys):
    from driverows import build
    monkeypatch.setattr(build, "GDS_DIR", tmp_path / "gds")
    assert build.main(["drvhv_tap", "drvhv_bogus_1"]) == 2
    assert "unknown cell 'drvhv_bogus_1'" in capsys.readouterr().err
    assert not (tmp_path / "gds").exists()
