"""Planted faults live in tests/faults/ as patches, never as switches in the product. A test
copies the part of the tree a check needs, applies one patch to the copy and runs the check
from the copy in its own process: the patched check must fail and the unpatched copy pass.
Here: every patch says what it breaks, every patch still applies to the tree (a patch that
no longer applies is a failure, never a skip), and no removed switch is back in the product."""
import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

FAULTS = ROOT / "tests" / "faults"
PRODUCT = ("driverows", "checks", "platform", "Makefile")
# the switches that planted faults before they became patches: run_arc's
# opts['hold_ns'] (energy_window_6ns.patch) and block_lvs(supply_ports=False)
# (block_lvs_no_supply_ports.patch)
REMOVED_SWITCHES = ("hold_ns", "supply_ports=")


def apply_fault(copy, patch):
    """Apply tests/faults/<patch> to `copy` with git apply (no fuzz); one that does not apply
    cleanly fails the calling test."""
    # the ceiling keeps git from finding a repository above the copy (it would apply there)
    env = dict(os.environ, GIT_CEILING_DIRECTORIES=str(copy.parent))
    env.pop("GIT_DIR", None)
    env.pop("GIT_WORK_TREE", None)
    res = subprocess.run(["git", "apply", "--verbose", str(FAULTS / patch)], cwd=copy, env=env,
                         capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert res.returncode == 0, f"tests/faults/{patch} no longer applies to the tree:\n{res.stdout}{res.stderr}"


def tree_copy(dest, parts, patch=None):
    """A plain copy of `parts` of the tree (folders or files under ROOT) at `dest`, with
    tests/faults/<patch> applied when given."""
    dest.mkdir(parents=True)
    for part in parts:
        src = ROOT / part
        if src.is_dir():
            shutil.copytree(src, dest / part, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            (dest / part).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(src, dest / part)
    if patch:
        apply_fault(dest, patch)
    return dest


COPY_GUARD = ("import pathlib, driverows\n"
              "here = pathlib.Path.cwd().resolve()\n"
              "assert here in pathlib.Path(driverows.__file__).resolve().parents, "
              "f'driverows imported from {driverows.__file__}, not from the copy {here}'\n")


def run_in_copy(copy, code, *args):
    """Run Python `code` (argv: args) in a fresh interpreter whose driverows and checks are the
    copy's; the code first proves it imported the copy, not the checkout."""
    env = dict(os.environ, PYTHONPATH=str(copy))
    return subprocess.run([sys.executable, "-c", COPY_GUARD + code, *map(str, args)], cwd=copy, env=env,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)


def patched_files(patch):
    return re.findall(r"^\+\+\+ b/(\S+)", (FAULTS / patch).read_text(), re.M)


def fault_patches():
    return sorted(p.name for p in FAULTS.iterdir())


def test_every_fault_patch_says_what_it_breaks():
    """Each file of tests/faults/ opens with `Deliberate test bug:` and a sentence on what it
    breaks, patches at least one file, and is applied by a test (named in tests/test_*.py)."""
    names = fault_patches()
    assert names, "tests/faults/ holds no patch"
    tests = "".join(p.read_text() for p in sorted((ROOT / "tests").glob("test_*.py")))
    bad = []
    for name in names:
        text = (FAULTS / name).read_text()
        first = text.split("\n", 1)[0]
        if not first.startswith("Deliberate test bug:") or len(first.split(":", 1)[1].split()) < 5:
            bad.append((name, "does not open with 'Deliberate test bug:' and what it breaks", first))
        if not patched_files(name):
            bad.append((name, "patches no file", ""))
        if f'"{name}"' not in tests:
            bad.append((name, "no test applies it", ""))
    assert not bad, bad


@pytest.mark.parametrize("patch", fault_patches())
def test_every_fault_patch_applies_to_the_tree(patch, tmp_path):
    """Each patch applies cleanly to a copy of the files it changes and changes them (the
    full fault tests that run the check take minutes; this one catches a stale patch at once)."""
    files = patched_files(patch)
    copy = tree_copy(tmp_path / "tree", files, patch)
    changed = [f for f in files if (copy / f).read_bytes() != (ROOT / f).read_bytes()]
    assert changed == files, (files, changed)


def test_no_removed_fault_switch_is_back_in_the_product():
    """`git grep` over driverows/, checks/, platform/ and the Makefile (tracked and untracked
    files) finds none of the switches that once planted faults."""
    for word in REMOVED_SWITCHES:
        res = subprocess.run(["git", "grep", "-n", "--untracked", "-F", word, "--", *PRODUCT], cwd=ROOT,
                             capture_output=True, text=True, stdin=subprocess.DEVNULL)
        # 1: no match; 0: a match; anything else: git grep could not run (a failure, not a pass)
        assert res.returncode == 1 and not res.stderr, f"{word}: {res.stdout}{res.stderr}"


def test_switch_search_finds_a_switch_put_back(tmp_path):
    """Damage: a copy of the product part of the tree, in its own git repository, with
    run_arc's opts['hold_ns'] put back; the same search must find it."""
    copy = tree_copy(tmp_path / "tree", PRODUCT)
    src = copy / "driverows" / "characterise" / "combinational.py"
    text = src.read_text()
    assert text.count("    hold = HOLD_NS\n") == 1
    src.write_text(text.replace("    hold = HOLD_NS\n", '    hold = opts.get("hold_ns", HOLD_NS)\n'))
    env = dict(os.environ, GIT_CEILING_DIRECTORIES=str(copy.parent))
    subprocess.run(["git", "init", "-q"], cwd=copy, env=env, check=True)
    res = subprocess.run(["git", "grep", "-n", "--untracked", "-F", "hold_ns", "--", *PRODUCT], cwd=copy, env=env,
                         capture_output=True, text=True)
    assert res.returncode == 0 and "combinational.py" in res.stdout, res.stdout + res.stderr


def test_a_patch_that_no_longer_applies_fails(tmp_path):
    """Damage: the line energy_window_6ns.patch changes is edited in the copy first; applying
    the patch must fail the test (an AssertionError naming the patch), never pass or skip."""
    copy = tree_copy(tmp_path / "tree", patched_files("energy_window_6ns.patch"))
    src = copy / "driverows" / "characterise" / "combinational.py"
    text = src.read_text()
    assert text.count("    hold = HOLD_NS\n") == 1
    src.write_text(text.replace("    hold = HOLD_NS\n", "    hold = 1.0 * HOLD_NS\n"))
    with pytest.raises(AssertionError, match="energy_window_6ns.patch no longer applies"):
        apply_fault(copy, "energy_window_6ns.patch")
    assert src.read_text() != text and "hold = 6.0" not in src.read_text()
