"""XOR against the kit: no cell of ours is a kit standard cell (diff, poly, met1 after
aligning origins, four orientations); the check proves it can fail on a kit cell against
itself, also when moved and mirrored."""

import klayout.db as db
import pytest

from checks import xor_kit


KIT_CELL = "sky130_fd_sc_hd__nand2_1"


@pytest.fixture(scope="module")
def kit():
    return xor_kit.kit_cells()


def test_kit_libraries_are_found(kit):
    assert any(n.startswith("sky130_fd_sc_hd__") for n in kit)
    assert len(kit) > 400


def test_no_cell_of_ours_is_a_kit_cell(xor_results):
    results, kit = xor_results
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
