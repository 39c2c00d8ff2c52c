"""Yosys onto our Liberty: the platform's adder map (platform/drvhv/cells_adders.v, ORFS's
ADDER_MAP_FILE) puts an 8-bit adder on drvhv_fa_1 / drvhv_ha_1 in fewer cells and less area than
the gates ABC picks without it (the comparison is its own damaged copy: no map, more area)."""
import os
import re
import subprocess

from driverows import ROOT
from driverows.characterise.liberty import lib_path

ADDER = "module add8 (input [7:0] a, b, output [8:0] s);\n  assign s = a + b;\nendmodule\n"


def _synth(tmp_path, with_map):
    lib = lib_path("tt_025C_3v30")
    (tmp_path / "add.v").write_text(ADDER)
    amap = f"extract_fa; techmap -map {ROOT / 'platform' / 'drvhv' / 'cells_adders.v'}; techmap; opt -fast -purge; " \
        if with_map else ""
    res = subprocess.run(["yosys", "-p", f"read_liberty -lib {lib}; read_verilog {tmp_path / 'add.v'}; synth -top add8; "
                          f"{amap}abc -liberty {lib}; opt_clean; stat -liberty {lib}"],
                         capture_output=True, text=True, env=dict(os.environ, TMPDIR="/tmp", TERM="xterm"))
    assert res.returncode == 0, res.stdout[-2000:]
    stat = res.stdout.split("Printing statistics")[-1]
    cells = {c: int(n) for n, c in re.findall(r"^\s+(\d+)\s+[0-9.]+\s+(drvhv_\w+)$", stat, re.M)}
    area = float(re.search(r"Chip area for module '\\add8': ([0-9.]+)", stat).group(1))
    return cells, area


def test_adder_map_uses_the_full_adder_and_saves_area(tmp_path):
    mapped, area = _synth(tmp_path, True)
    plain, plain_area = _synth(tmp_path, False)
    assert mapped.get("drvhv_fa_1", 0) >= 6 and "drvhv_fa_1" not in plain, (mapped, plain)
    assert sum(mapped.values()) < sum(plain.values()) and area < plain_area, (area, plain_area)
