"""xschem's batch netlists, the schematic side of every LVS: a user's first `make test`
runs under a HOME that has never seen xschem, with the LVS pool starting many netlists in the same
second. Each test here runs in a subprocess with HOME set to a new empty folder."""
import os
import stat
import subprocess
import sys
import textwrap

import pytest

from conftest import ROOT
from driverows import registry

# every cell: mux4_1 and sdfrtp_1 had supply pins drawn on input pins (xschem exit 10)
PARALLEL = len(registry.cell_names())


def _in_empty_home(tmp_path, code, path_prefix=None):
    home = tmp_path / "home"
    home.mkdir()
    env = {k: v for k, v in os.environ.items() if k != "HOME"}
    env.update(HOME=str(home), PYTHONPATH=str(ROOT))
    if path_prefix:
        env["PATH"] = f"{path_prefix}:{env['PATH']}"
    res = subprocess.run([sys.executable, "-c", textwrap.dedent(code)], cwd=tmp_path, env=env,
                         capture_output=True, text=True, timeout=1800)
    return res, home


def test_every_cell_netlists_at_once_under_an_empty_home(tmp_path):
    """Every cell's netlist started in the same second (one thread each), HOME empty: each exits
    0 with its .subckt, and xschem's settings folder exists afterwards."""
    res, home = _in_empty_home(tmp_path, f"""
        from concurrent.futures import ThreadPoolExecutor
        from pathlib import Path
        from checks import lvs
        from driverows import registry
        cells = registry.cell_names()
        def one(c):
            d = Path('out') / c
            d.mkdir(parents=True)
            return lvs.xschem_netlist(c, d.resolve())
        lvs.xschem_settings()
        with ThreadPoolExecutor({PARALLEL}) as pool:
            nets = list(pool.map(one, cells))
        for c, n in zip(cells, nets):
            assert f'.subckt {{c}} ' in n.read_text(), c
        print('ok', len(nets))
    """)
    assert res.returncode == 0, res.stdout[-3000:] + res.stderr[-3000:]
    assert res.stdout.split()[-2:] == ["ok", str(PARALLEL)]
    assert (home / ".xschem").is_dir()


def _stub(tmp_path, body):
    """An `xschem` first on PATH: a shell script standing in for the real one."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    stub = bin_dir / "xschem"
    stub.write_text("#!/bin/sh\n" + textwrap.dedent(body))
    stub.chmod(stub.stat().st_mode | stat.S_IXUSR)
    return bin_dir


NETLIST_ONE = """
    from pathlib import Path
    from checks import lvs
    from driverows import DriverowsError
    d = Path('out').resolve(); d.mkdir()
    try:
        lvs.xschem_netlist('drvhv_inv_1', d)
        print('netlisted')
    except DriverowsError as exc:
        print('error:', str(exc).splitlines()[0])
"""

# the race as it showed: an xschem started before ~/.xschem exists exits with no netlist
RACE = """
    out=""
    while [ $# -gt 0 ]; do [ "$1" = -o ] && out=$2; shift; done
    [ -d "$HOME/.xschem" ] || { echo "no settings folder" >&2; exit 1; }
    echo ".subckt drvhv_inv_1 A Y VPWR VPB VGND VNB" > "$out/drvhv_inv_1.spice"
"""


def test_settings_folder_is_made_before_xschem_starts(tmp_path):
    """A stand-in xschem that fails as the racing starts did when ~/.xschem is missing: the
    netlist is made, because the check creates the folder first."""
    res, home = _in_empty_home(tmp_path, NETLIST_ONE, _stub(tmp_path, RACE))
    assert res.stdout.strip() == "netlisted", res.stdout + res.stderr


def test_settings_folder_missing_fails_the_stand_in(tmp_path):
    """The stand-in itself: called directly under an empty HOME (no folder made first) it exits
    1 with no netlist, so the test above would fail if the folder were not made."""
    bin_dir = _stub(tmp_path, RACE)
    home = tmp_path / "home"
    home.mkdir()
    res = subprocess.run([str(bin_dir / "xschem"), "-o", str(tmp_path)], env={"HOME": str(home)},
                         capture_output=True, text=True)
    assert res.returncode == 1 and not (tmp_path / "drvhv_inv_1.spice").exists()


@pytest.mark.parametrize("code", [1, 10])
def test_a_nonzero_xschem_exit_fails_even_with_a_netlist(tmp_path, code):
    """xschem exit 1 (a disk-undo clash) or 10 (a pin shorted in the schematic) with a netlist
    written: a failure naming the cell and the exit code, never a netlist used."""
    stub = _stub(tmp_path, f"""
        out=""
        while [ $# -gt 0 ]; do [ "$1" = -o ] && out=$2; shift; done
        echo ".subckt drvhv_inv_1 A Y VPWR VPB VGND VNB" > "$out/drvhv_inv_1.spice"
        exit {code}
    """)
    res, _ = _in_empty_home(tmp_path, NETLIST_ONE, stub)
    assert res.stdout.strip() == f"error: xschem netlist of drvhv_inv_1 failed (exit {code}):", res.stdout


def test_no_xschem_on_path_fails(tmp_path):
    """xschem missing from PATH: a failure naming the tool, not a traceback or a pass."""
    stub = _stub(tmp_path, "exit 127\n")
    (stub / "xschem").unlink()
    env = {k: v for k, v in os.environ.items()}
    env.update(PYTHONPATH=str(ROOT), PATH=f"{stub}:/usr/bin:/bin")
    res = subprocess.run([sys.executable, "-c", textwrap.dedent(NETLIST_ONE)], cwd=tmp_path, env=env,
                         capture_output=True, text=True)
    assert "xschem" in res.stdout + res.stderr and "netlisted" not in res.stdout, res.stdout + res.stderr
