"""The harness catches damage: each damaged copy must be flagged by at least one deck."""
import pytest

from checks import damage, drc
from driverows import BUILD_DIR

SRC = BUILD_DIR / "test" / "drvhv_tap__between_taps.gds"
TOP = "drvhv_tap__between_taps"


def _flagged(gds):
    results = drc.run_all([str(gds)])
    return {r["check"]: r["count"] for r in results if r["count"]}


@pytest.mark.parametrize("damage_fn", [damage.cut_nwell_to_ptap_spacing, damage.remove_hvi_under_ntap],
                         ids=["spacing_0.01_below_deck", "hvi_removed_under_ntap"])
def test_damage_is_caught(damage_fn, tmp_path):
    before = SRC.read_bytes()
    out = damage_fn(SRC, "drvhv_tap", tmp_path / f"{TOP}.gds")
    assert SRC.read_bytes() == before, "damage must work on a copy"
    flagged = _flagged(out)
    print(f"{damage_fn.__name__}: flagged by {flagged}")
    assert flagged, f"{damage_fn.__name__} passed every deck"
