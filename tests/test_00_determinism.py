"""Deterministic runs: the OpenROAD flow's one seed is fixed by our platform, and every
random draw the project makes is seeded with a fixed value.

- OR_SEED: read the way ORFS reads it, from the environment of a recipe of ORFS's own Makefile
  with our platform and each block's config (a block could override it); a platform copy
  without the line must fail the same check. ORFS passes it on as `detailed_route -or_seed`.
- Draws: Python `random` / numpy's global generator, Verilog `$random`/`$urandom`/`$dist_*`,
  ngspice decks that draw (`mc_source`, gauss/unif functions, noise sources) and OpenROAD's
  `-random` switches, in every file git tracks or would add; each rule has a damaged sample."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import ROOT

OR_SEED = "42"       # platform/drvhv/config.mk
BLOCKS = sorted(p.parent.name for p in (ROOT / "block").glob("*/config.mk"))
assert BLOCKS, "no block/*/config.mk"


def _flow_home():
    home = os.environ.get("FLOW_HOME")
    assert home and (Path(home) / "Makefile").is_file(), \
        "FLOW_HOME is not set to OpenROAD-flow-scripts' flow/ (its Makefile reads OR_SEED)"
    return Path(home)


def orfs_seed(platform_dir, block, work):
    """OR_SEED as a recipe of ORFS's Makefile sees it in its environment ('' when unset)."""
    env = {k: v for k, v in os.environ.items() if k not in ("OR_SEED", "MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    res = subprocess.run(
        ["make", "--no-print-directory", "-s", "-C", str(_flow_home()),
         f"DESIGN_CONFIG={ROOT / 'block' / block / 'config.mk'}", f"PLATFORM_DIR={platform_dir}",
         f"DRIVEROWS={ROOT}", f"WORK_HOME={work}",
         "--eval", '_or_seed_env: ; @echo "OR_SEED=[$$OR_SEED]"', "_or_seed_env"],
        capture_output=True, text=True, env=env, timeout=120)
    found = re.findall(r"^OR_SEED=\[(.*)\]$", res.stdout, re.M)
    assert res.returncode == 0 and len(found) == 1, f"ORFS make (exit {res.returncode}): {res.stderr[-2000:]}"
    return found[0]


def check_seed(platform_dir, block, work):
    seed = orfs_seed(platform_dir, block, work)
    assert seed == OR_SEED, f"{block}: OR_SEED in ORFS's environment is '{seed}', not {OR_SEED}"


def test_orfs_passes_or_seed_to_the_router():
    tcl = (_flow_home() / "scripts" / "detail_route.tcl").read_text()
    assert re.search(r"append_env_var\s+\w+\s+OR_SEED\s+-or_seed\s+1", tcl), \
        "ORFS's detail_route.tcl no longer passes OR_SEED as -or_seed: the platform's seed is unused"


@pytest.mark.parametrize("block", BLOCKS)
def test_platform_fixes_or_seed(block, tmp_path):
    check_seed(ROOT / "platform" / "drvhv", block, tmp_path / "work")


@pytest.mark.parametrize("damage", ["removed", "other value", "not exported"])
def test_or_seed_check_fails_on_a_damaged_platform(damage, tmp_path):
    plat = tmp_path / "drvhv"
    shutil.copytree(ROOT / "platform" / "drvhv", plat)
    cfg = plat / "config.mk"
    text = cfg.read_text()
    line = f"export OR_SEED ?= {OR_SEED}\n"
    assert text.count(line) == 1
    cfg.write_text(text.replace(line, {"removed": "", "other value": "export OR_SEED ?= 43\n",
                                       "not exported": f"OR_SEED ?= {OR_SEED}\n"}[damage]))
    with pytest.raises(AssertionError, match="OR_SEED in ORFS's environment"):
        check_seed(plat, BLOCKS[0], tmp_path / "work")


# ---- every random draw seeded -----------------------------------------------------------------
PY_DRAW = re.compile(r"\b(?:np|numpy)\.random\.(?!default_rng\(\s*[\w.]+\s*\))\w+"
                     r"|(?<![\w.])random\.(?!Random\(\s*[\w.]+\s*\))\w+\("
                     r"|^\s*from\s+(?:numpy\.)?random\s+import|\bos\.urandom\(|\buuid4\(|\bsecrets\.")
V_DRAW = re.compile(r"\$(random|urandom|urandom_range|dist_\w+)\b\s*(\(\s*(\w+)?)?")
SPICE_DRAW = re.compile(r"\bmc_source\b|\b(?:a?gauss|a?unif|sgauss|sunif|rnd)\s*\(|\btrnoise\b|\btrrandom\b", re.I)
SPICE_SEED = re.compile(r"^\s*(?:setseed\s+(?:\d+|@seed@)|set\s+rndseed\s*=\s*\d+)\s*$", re.M)
TCL_DRAW = re.compile(r"(?<!\S)-random(?!_seed)\b")
SOURCE = (".py", ".v", ".sv", ".tcl", ".spi", ".sp", ".spice", ".cir", ".mk", ".sdc")


def unseeded(path, text):
    """Lines of one file drawing a random number without a fixed seed, as 'path:line: why'."""
    bad, lines = [], text.splitlines()
    suffix = Path(path).suffix
    if suffix == ".py":
        for i, ln in enumerate(lines, 1):
            if PY_DRAW.search(ln.split("#", 1)[0]):
                bad.append(f"{path}:{i}: a draw from a global or unseeded generator")
    if suffix in (".v", ".sv"):
        for i, ln in enumerate(lines, 1):
            for m in V_DRAW.finditer(ln.split("//", 1)[0]):
                seed = m.group(3)
                if m.group(1) == "urandom_range" or not seed:
                    bad.append(f"{path}:{i}: ${m.group(1)} without a seed variable")
                elif not re.search(rf"\b{seed}\s*=\s*-?\d+", text):
                    bad.append(f"{path}:{i}: seed '{seed}' is never set to a fixed number")
    if suffix == ".tcl":
        for i, ln in enumerate(lines, 1):
            code = ln.split("#", 1)[0]
            if TCL_DRAW.search(code) and "-random_seed" not in code:
                bad.append(f"{path}:{i}: -random without -random_seed")
    if suffix in (".py", ".spi", ".sp", ".spice", ".cir") and not path.startswith("tests/test_"):
        # an ngspice deck (a file, or a deck held in a Python string) that draws sets its seed;
        # a test module names the draw commands only to recognise decks, never runs them
        draws = [i for i, ln in enumerate(lines, 1) if not ln.lstrip().startswith("*") and SPICE_DRAW.search(ln)]
        if draws and not SPICE_SEED.search(text):
            bad += [f"{path}:{i}: an ngspice draw in a file without `setseed`" for i in draws]
    return bad


def _project_files():
    res = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard"], cwd=ROOT,
                         capture_output=True, text=True)
    assert res.returncode == 0, res.stderr
    me = Path(__file__).relative_to(ROOT).as_posix()      # holds the damaged samples below
    return [f for f in res.stdout.split() if f.endswith(SOURCE) and f != me and (ROOT / f).is_file()]


def test_every_random_draw_is_seeded():
    files = _project_files()
    assert any(f.endswith(".v") for f in files) and any(f.endswith(".py") for f in files)
    bad = [b for f in files for b in unseeded(f, (ROOT / f).read_text(errors="replace"))]
    assert not bad, "\n".join(bad)


def test_the_draws_we_make_are_seen():
    """The scan sees the project's own draws (so a pass is not a scan that reads nothing): the gcd
    testbench's $random(seed) and the Monte Carlo deck's mc_source, each with its fixed seed."""
    from driverows.characterise import montecarlo
    tb = (ROOT / "block" / "gcd" / "gcd_tb.v").read_text()
    assert V_DRAW.search(tb) and re.search(r"\bseed = 20261216\b", tb)
    mc = (ROOT / "driverows" / "characterise" / "montecarlo.py").read_text()
    assert SPICE_DRAW.search(mc) and SPICE_SEED.search(mc)
    assert isinstance(montecarlo.SEED, int) and "setseed @seed@" in montecarlo.DECK + montecarlo.SEQ_DECK


GOOD = {
    "a.py": "rng = np.random.default_rng(7)\nr = random.Random(SEED)\nx = rng.normal()\n",
    "b.v": "integer seed = 11;\ninitial a = $random(seed);\n",
    "c.spi": ".control\nsetseed 5\nmc_source\n.endc\n",
    "d.tcl": "place_pins -random -random_seed 42 -hor_layers met3\n",
}
BAD = {
    "numpy global": ("a.py", "x = np.random.rand(3)\n"),
    "numpy unseeded rng": ("a.py", "rng = np.random.default_rng()\n"),
    "python global": ("a.py", "random.shuffle(cells)\n"),
    "python from-import": ("a.py", "from random import choice\n"),
    "verilog no seed": ("b.v", "initial a = $random;\n"),
    "verilog seed never set": ("b.v", "integer seed;\ninitial a = $random(seed);\n"),
    "verilog urandom_range": ("b.v", "initial a = $urandom_range(9, 0);\n"),
    "spice no setseed": ("c.spi", ".control\nmc_source\n.endc\n"),
    "spice agauss no seed": ("c.py", "DECK = '''\n.param v = agauss(0, 1, 3)\n'''\n"),
    "openroad -random": ("d.tcl", "place_pins -random -hor_layers met3\n"),
}


def test_seeded_samples_pass():
    assert {f: unseeded(f, t) for f, t in GOOD.items()} == {f: [] for f in GOOD}


@pytest.mark.parametrize("case", list(BAD))
def test_unseeded_sample_is_caught(case):
    name, text = BAD[case]
    assert unseeded(name, text), f"{case}: not flagged"
