"""The DRC harness (checks/drc.py): where a batch marker is counted, and what it does when a deck
cannot run.

- A damaged cell placed away from the batch origin, with its error inside the cell (a subcell of
  its between-taps layout), is reported against itself and no other layout in each deck that
  flags it, with the same markers as the layout checked alone (test_05b_check_inputs holds
  damage in a tap row and the attribution arithmetic).
- A deck that cannot run ends the check with exit 2 and one line naming the tool or the file,
  never exit 0 or 1: magic or klayout missing from PATH, exiting 139 without output, exiting 0
  without output or report, exiting non-zero after its output, a Magic log cut short or with a
  line of ours garbled, a KLayout report that is empty, truncated, without its <items> section
  (the real report of a hole in hvi with its items removed) or with a value KLayout cannot read;
  and a --report path it cannot write, refused before any deck runs. The tools are stand-ins,
  first on PATH in tmp_path."""
import os
import re
import subprocess
import sys

import pytest

from checks import damage, drc
from driverows import BUILD_DIR, ROOT, DriverowsError

TAP_ROW = BUILD_DIR / "test" / "drvhv_tap__between_taps.gds"


def _row(cell):
    return str(BUILD_DIR / "test" / f"{cell}__between_taps.gds")


def test_error_inside_a_cell_away_from_the_origin_is_its_own(tmp_path):
    """Damage: a met1 square 0.1 um wide (under m1.1 width and m1.6 area) inside drvhv_nand2_1,
    in a copy of its between-taps layout placed third in a batch of five. Each of the three decks
    flags it, on that layout only: the others stay at 0, nothing is left to 'batch', and the
    markers are those of the copy checked alone. (Magic on the hierarchy listed the subcell's
    error in the subcell's coordinates, on the layout at the origin.)"""
    bad = damage.add_box(_row("drvhv_nand2_1"), "drvhv_nand2_1", tmp_path / "nand2_sliver__between_taps.gds",
                         "met1", (0.3, 1.0, 0.4, 1.1))
    clean = [_row("drvhv_inv_1"), _row("drvhv_nor2_1"), str(TAP_ROW),
             str(BUILD_DIR / "prim" / "NCH_1C1F0_NF1__between_taps.gds")]
    layouts = clean[:2] + [str(bad)] + clean[2:]
    rows = drc.run_all(layouts, jobs=2)
    res = {(r["layout"], r["check"]): r for r in rows}
    assert not [r for r in rows if r["layout"] == "batch"], rows
    for g in clean:
        name = os.path.basename(g)[:-4]
        assert [res[(name, c)]["count"] for c in drc.CHECKS] == [0, 0, 0], [res[(name, c)] for c in drc.CHECKS]
    for check in drc.CHECKS:
        got = res[(bad.stem, check)]
        assert got["count"] > 0, got
        alone = drc.run_check(str(bad), check)
        assert got["detail"] == alone["detail"], (check, got, alone)


# ---- decks that cannot run ------------------------------------------------------------------

MAGIC_CLEAN = "DRVHV_COUNT 0\nDRVHV_SCALE 0.004999999888241291\nDRVHV_END\n"
REPORT_CLEAN = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <top-cell>row</top-cell>
 <categories>
 </categories>
 <cells>
 </cells>
 <items>
 </items>
</report-database>
"""


@pytest.fixture(scope="module")
def hvi_report(tmp_path_factory):
    """The FEOL lydrc report of a real damage (the hvi cut away over the tap row's n-tap): at
    least one item."""
    d = tmp_path_factory.mktemp("hvi")
    gds = damage.remove_hvi_under_ntap(TAP_ROW, "drvhv_tap", d / "hvi_hole.gds")
    row = drc.run_check(str(gds), "lydrc")
    assert row["count"] >= 1, row
    report = drc._workdir(drc._tag([str(gds)]), "lydrc") / "lydrc.lyrdb"
    return gds, report.read_text()


def _standin(folder, name, code=0, out=None, report=None, ran=None):
    """An executable `name` in folder: appends to `ran` when run, prints `out`, copies `report`
    to the path given as -rd report=..., exits `code`."""
    folder.mkdir(exist_ok=True)
    lines = ["#!/bin/sh"]
    if ran:
        lines.append(f"echo {name} >> '{ran}'")
    if report is not None:
        src = folder / f"{name}.report"
        src.write_text(report)
        lines.append(f'for a in "$@"; do case "$a" in report=*) /bin/cp \'{src}\' "${{a#report=}}";; esac; done')
    if out is not None:
        src = folder / f"{name}.stdout"
        src.write_text(out)
        lines.append(f"/bin/cat '{src}'")
    lines.append(f"exit {code}")
    path = folder / name
    path.write_text("\n".join(lines) + "\n")
    path.chmod(0o755)
    return path


def _drc_cli(tmp_path, bin_dir, only_bin, *args):
    path = str(bin_dir) if only_bin else f"{bin_dir}{os.pathsep}{os.environ['PATH']}"
    env = dict(os.environ, PYTHONPATH=str(ROOT), PATH=path, DRIVEROWS_JOBS="2")
    return subprocess.run([sys.executable, "-m", "checks.drc", *map(str, args)], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=600)


def _cases(hvi):
    """{case: (magic stand-in or None for missing, klayout stand-in or None, words of the line)};
    a stand-in is (exit code, stdout, report text)."""
    _, text = hvi
    half = text[:len(text) // 2]
    no_items = re.sub(r"<items>.*</items>", "", text, flags=re.S)
    garbled = re.sub(r"<value>[^<]*</value>", "<value>box: (0.1,0.2;garbage)</value>", text, count=1)
    ok_m, ok_k = (0, MAGIC_CLEAN, None), (0, None, REPORT_CLEAN)
    return {
        "magic exits 139 silent": ((139, None, None), ok_k, "magic exited 139"),
        "magic exits 0 silent": ((0, None, None), ok_k, "DRVHV_COUNT lines, expected one"),
        "magic missing": (None, ok_k, "magic: not found on PATH"),
        "magic line garbled": ((0, MAGIC_CLEAN.replace("DRVHV_END", "DRVHV_BOX 1 2 x 4\tm1.1\nDRVHV_END")
                                .replace("COUNT 0", "COUNT 1"), None), ok_k, "cannot read the line"),
        "magic log cut short": ((0, MAGIC_CLEAN.replace("DRVHV_END\n", ""), None), ok_k, "0 DRVHV_END lines"),
        "magic exits 1 after its result": ((1, MAGIC_CLEAN, None), ok_k, "magic exited 1"),
        "klayout exits 139 silent": (ok_m, (139, None, None), "klayout exited 139"),
        "klayout exits 0 silent": (ok_m, (0, None, None), "wrote no report"),
        "klayout missing": (ok_m, None, "klayout: not found on PATH"),
        "report empty": (ok_m, (0, None, ""), "empty report"),
        "report truncated": (ok_m, (0, None, half), "truncated or not XML"),
        "report without items": (ok_m, (0, None, no_items), "no <items> section"),
        "report value garbled": (ok_m, (0, None, garbled), "cannot read the value"),
    }


CASE_NAMES = ["magic exits 139 silent", "magic exits 0 silent", "magic missing", "magic line garbled",
              "magic log cut short", "magic exits 1 after its result", "klayout exits 139 silent",
              "klayout exits 0 silent", "klayout missing", "report empty", "report truncated",
              "report without items", "report value garbled"]


def test_case_list_is_complete(hvi_report):
    assert sorted(_cases(hvi_report)) == sorted(CASE_NAMES)


@pytest.mark.parametrize("case", CASE_NAMES)
def test_deck_that_cannot_run_exits_2(case, hvi_report, tmp_path):
    """Each deck failure above, on a copy of the tap row: exit 2 and one stderr line naming the
    tool (magic, klayout) or the file (the layout with Magic's log, the KLayout report)."""
    magic, klayout, words = _cases(hvi_report)[case]
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    for name, spec in (("magic", magic), ("klayout", klayout)):
        if spec is not None:
            code, out, report = spec
            _standin(bin_dir, name, code, out, report)
    layout = tmp_path / "row.gds"
    layout.write_bytes(TAP_ROW.read_bytes())
    missing = magic is None or klayout is None
    proc = _drc_cli(tmp_path, bin_dir, missing, layout)
    lines = proc.stderr.strip().splitlines()
    assert proc.returncode == 2, (case, proc.returncode, proc.stdout, proc.stderr)
    assert len(lines) == 1 and words in lines[0], (case, proc.stderr)
    named = "magic" if case.startswith("magic") else "klayout" if case.startswith("klayout") else ".lyrdb"
    assert named in lines[0], (case, lines[0])
    if not missing and case.startswith("magic"):
        assert str(layout) in lines[0], lines[0]


def test_report_without_items_is_not_clean(hvi_report, tmp_path):
    """The real hvi-hole report reads as markers; with its <items> section removed it is an error
    naming the report, not 0 markers."""
    gds, text = hvi_report
    full, cut = tmp_path / "full.lyrdb", tmp_path / "cut.lyrdb"
    full.write_text(text)
    cut.write_text(re.sub(r"<items>.*</items>", "", text, flags=re.S))
    assert drc.lyrdb_markers(full, gds)
    with pytest.raises(DriverowsError, match=re.escape(f"{cut}: no <items> section")):
        drc.lyrdb_markers(cut, gds)


def test_drc_report_path_it_cannot_write_exits_2_before_any_deck(tmp_path):
    """--report under a regular file or onto a directory (and, when not root, in a read-only
    folder): exit 2, one line naming the path, and no deck started (the stand-ins record a run)."""
    bin_dir, ran = tmp_path / "bin", tmp_path / "ran.txt"
    _standin(bin_dir, "magic", 0, MAGIC_CLEAN, ran=ran)
    _standin(bin_dir, "klayout", 0, None, REPORT_CLEAN, ran=ran)
    afile = tmp_path / "afile"
    afile.write_text("x")
    folder = tmp_path / "folder.md"
    folder.mkdir()
    cases = {"under a file": afile / "drc.md", "directory": folder}
    if os.geteuid() != 0:
        ro = tmp_path / "ro"
        ro.mkdir()
        ro.chmod(0o500)
        cases["read-only folder"] = ro / "drc.md"
    for case, path in cases.items():
        proc = _drc_cli(tmp_path, bin_dir, False, "--report", path, TAP_ROW)
        lines = proc.stderr.strip().splitlines()
        assert proc.returncode == 2 and len(lines) == 1 and str(path) in lines[0], (case, proc.stderr)
        assert not ran.exists(), (case, ran.read_text())
    # the stand-ins do run when the path is good: the test above would notice a deck run
    good = tmp_path / "out" / "drc.md"
    proc = _drc_cli(tmp_path, bin_dir, False, "--report", good, TAP_ROW)
    assert proc.returncode == 0 and good.is_file() and ran.exists(), proc.stderr
