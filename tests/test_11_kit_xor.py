"""XOR against the kit: no cell of ours is a kit standard cell (diff, poly, met1 after
aligning origins, four orientations); the check proves it can fail on a kit cell against
itself, also when moved and mirrored."""
import time

import klayout.db as db
import pytest

from checks import xor_kit
from conftest import ROOT, record_stage

KIT_CELL = "sky130_fd_sc_hd__nand2_1"


@pytest.fixture(scope="module")
def kit():
    return xor_kit.kit_cells()


def test_kit_libraries_are_found(kit):
    assert any(n.startswith("sky130_fd_sc_hd__") for n in kit)
    assert len(kit) > 400


def test_no_cell_of_ours_is_a_kit_cell(kit):
    t0 = time.monotonic()
    results = xor_kit.check_all(xor_kit.default_targets(), kit)
    secs = time.monotonic() - t0
    record_stage("XOR against the kit", secs, not any(r["copies"] for r in results))
    xor_kit.write_report(results, ROOT / "reports" / "xor_kit.md", kit)
    assert all(r["compared"] == len(kit) for r in results)
    copies = [f"{r['cell']} = {c}" for r in results for c in r["copies"]]
    assert not copies, "\n".join(copies)


@pytest.mark.parametrize("trans", [db.Trans.R0, db.Trans(db.Trans.M0, 1234, -5678)], ids=["same", "moved_MX"])
def test_a_kit_cell_against_itself_fails(kit, trans, tmp_path):
    """The kit's nand2_1 written (flattened, moved, mirrored) as if it were ours is a copy."""
    src, _ = kit[KIT_CELL]
    ly = db.Layout()
    ly.read(src)
    cell = ly.cell(KIT_CELL)
    cell.flatten(True)
    cell.transform(db.Trans(trans))
    out = tmp_path / "mine.gds"
    ly.write(str(out))
    (res,) = xor_kit.check_all([(KIT_CELL, out)], kit)
    assert (KIT_CELL, "R0" if trans == db.Trans.R0 else "MX", "diff") in res["copies"]
    assert xor_kit.main([f"{out}:{KIT_CELL}"]) == 1
