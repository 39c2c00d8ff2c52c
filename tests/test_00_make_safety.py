"""`make` is safe in a checkout (issue 14, safety): a malformed rule table or a Ctrl-C during a
rebuild leaves every tracked file as it was, a second `make` does nothing, and a second `make`
started while one runs is refused with one clear message (exit 2) while the first completes.

Each test works in a copy of this checkout (a `git clone` into tmp_path with the work tree's
own changes committed on top), sharing this checkout's venv through a symlink; nothing here
touches the checkout the tests run from."""
import os
import shutil
import signal
import subprocess
import time

import pytest

from conftest import ROOT
from driverows import jobs

FEW_CELLS = "drvhv_inv_1 drvhv_nand2_1"


def _git(repo, *args):
    res = subprocess.run(["git", "-C", str(repo), *args], capture_output=True, text=True)
    assert res.returncode == 0, res.stderr
    return res.stdout


def _env():
    """The caller's environment without the make that may be running these tests (its lock
    marker and jobserver flags belong to this checkout, not the copy)."""
    env = {k: v for k, v in os.environ.items()
           if k not in ("DRIVEROWS_LOCKED", "MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    env.pop("PYTHONPATH", None)
    return env


@pytest.fixture(scope="module")
def repo(tmp_path_factory):
    """A clone of this checkout, its work tree's changes (tracked and new files) committed on
    top, the venv shared by a symlink and requirements.txt older than the venv's stamp."""
    venv = ROOT / ".venv"
    assert (venv / ".stamp").is_file() and (venv / "bin" / "python").is_file(), \
        "no venv in this checkout: `make` creates it"
    dst = tmp_path_factory.mktemp("clone") / "driverows"
    subprocess.run(["git", "clone", "-q", str(ROOT), str(dst)], check=True)
    changed = _git(ROOT, "ls-files", "-m").split() + _git(ROOT, "ls-files", "--others", "--exclude-standard").split()
    for rel in changed:
        src = ROOT / rel
        if src.is_file():
            (dst / rel).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(src, dst / rel)
        elif not src.exists() and (dst / rel).exists():
            (dst / rel).unlink()
    if _git(dst, "status", "--porcelain"):
        _git(dst, "add", "-A")
        _git(dst, "-c", "user.name=t", "-c", "user.email=t@t", "commit", "-qm", "work tree")
    (dst / ".venv").symlink_to(venv.resolve(), target_is_directory=True)
    os.utime(dst / "requirements.txt", (0, 0))
    return dst


def _make(repo, *args, timeout=900):
    return subprocess.run(["make", f"-j{jobs()}", *args], cwd=repo, capture_output=True, text=True,
                          env=_env(), timeout=timeout)


def _start_make(repo, *args):
    return subprocess.Popen(["make", f"-j{jobs()}", *args], cwd=repo, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                            text=True, env=_env(), start_new_session=True)


def _clean_build(repo):
    """A fresh build/ (the lock file stays, as `make clean` leaves it)."""
    for p in (repo / "build").glob("*"):
        shutil.rmtree(p) if p.is_dir() else p.unlink()


def _tracked_changes(repo):
    """Tracked files modified or deleted, and stray files outside the ignored build/."""
    return _git(repo, "status", "--porcelain")


def _mtimes(repo):
    out = {}
    for top in ("build", "design", "lib", "reports", "tech"):
        for p in (repo / top).rglob("*"):
            if p.is_file() and p.name != ".lock":
                out[str(p.relative_to(repo))] = p.stat().st_mtime_ns
    return out


def test_clone_starts_clean(repo):
    assert _tracked_changes(repo) == ""


@pytest.mark.parametrize("case", ["rules_not_yaml.yaml", "rules_duplicate_key.yaml"])
def test_malformed_rule_table_fails_and_changes_no_tracked_file(repo, case):
    """A bad tech/rules.yaml: the build's Python step exits 2 with one error line, make fails, and
    no tracked file other than the table itself is touched (the committed LEFs above all)."""
    _clean_build(repo)
    shutil.copy(ROOT / "tests" / "cases" / case, repo / "tech" / "rules.yaml")
    try:
        res = _make(repo)
        assert res.returncode != 0
        errors = [ln for ln in res.stderr.splitlines() if ln.startswith("error:")]
        assert len(errors) == 1 and "rules.yaml" in errors[0], res.stderr[-2000:]
        assert ("'m1.2' given twice" if case == "rules_duplicate_key.yaml" else "not valid YAML") in errors[0]
        assert "Error 2" in res.stderr, res.stderr[-2000:]      # the exit code of the Python step
        assert _tracked_changes(repo) == " M tech/rules.yaml\n"
    finally:
        _git(repo, "checkout", "--", "tech/rules.yaml")
    assert _tracked_changes(repo) == ""


@pytest.mark.parametrize("after", [1.0, 3.0, 6.0])
def test_interrupted_rebuild_leaves_every_tracked_file_intact(repo, after):
    """Ctrl-C (SIGINT to make's process group) at several points of a full rebuild: every tracked
    file is still there and unchanged, and nothing half-written is left beside them."""
    _clean_build(repo)
    proc = _start_make(repo)
    time.sleep(after)
    os.killpg(proc.pid, signal.SIGINT)
    try:
        proc.communicate(timeout=120)
    finally:
        if proc.poll() is None:
            os.killpg(proc.pid, signal.SIGKILL)
    assert _tracked_changes(repo) == ""
    lefs = sorted((repo / "design" / "DRVHV_SKY130A").glob("*.lef"))
    assert lefs and all(p.stat().st_size > 0 for p in lefs)


def test_second_make_does_nothing(repo):
    """After a full `make`, a second one runs no recipe and changes no file's mtime. The views are
    built first and the test layouts after them (the order -j1 takes), so a test-layout step that
    rewrote the cells' GDS would make Magic run again."""
    _clean_build(repo)
    assert _make(repo, "gds", "lef", "mag").returncode == 0
    first = _make(repo)
    assert first.returncode == 0, first.stderr[-3000:]
    assert _tracked_changes(repo) == ""
    before = _mtimes(repo)
    assert len([k for k in before if k.startswith("build/mag/") and k.endswith(".mag")]) == \
        len(list((repo / "design" / "DRVHV_SKY130A").glob("drvhv_*.py")))
    time.sleep(1.1)   # an mtime written now would differ
    second = _make(repo)
    assert second.returncode == 0, second.stderr[-3000:]
    assert second.stdout.strip() == "", second.stdout       # no recipe echoed, no magic run
    assert _mtimes(repo) == before
    assert _tracked_changes(repo) == ""


def test_lef_deleted_by_hand_is_rebuilt(repo):
    """The LEF's rule targets a stamp; a LEF missing from the work tree still makes it rerun."""
    _make(repo, f"CELLS={FEW_CELLS}")
    lef = repo / "design" / "DRVHV_SKY130A" / "drvhv_inv_1.lef"
    lef.unlink()
    res = _make(repo, f"CELLS={FEW_CELLS}")
    assert res.returncode == 0, res.stderr[-2000:]
    assert _tracked_changes(repo) == ""


def test_concurrent_make_is_refused_and_the_first_completes(repo):
    """A second `make` while one runs exits 2 with one message naming the reason; the first one
    finishes with every Magic view in place."""
    _clean_build(repo)
    first = _start_make(repo)
    lock = repo / "build" / ".lock"
    deadline = time.monotonic() + 30
    while time.monotonic() < deadline:   # wait until the first make holds the lock
        if lock.exists() and subprocess.run(["flock", "-n", str(lock), "true"]).returncode != 0:
            break
        time.sleep(0.05)
    else:
        first.kill()
        pytest.fail("the first make never took build/.lock")
    second = _make(repo, timeout=60)
    out, err = first.communicate(timeout=900)
    assert second.returncode == 2, second.stderr
    assert "another make is running in this checkout" in second.stderr
    assert first.returncode == 0, err[-3000:]
    mags = list((repo / "build" / "mag").glob("*.mag"))
    assert len(mags) == len(list((repo / "design" / "DRVHV_SKY130A").glob("drvhv_*.py")))
    assert not list((repo / "build" / "mag").glob(".*.*"))   # no Magic work folder left behind
    assert _tracked_changes(repo) == ""

