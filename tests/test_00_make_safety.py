"""`make` is safe in a checkout: a malformed rule table or a Ctrl-C during a
rebuild leaves every tracked file as it was, a second `make` does nothing, and a second `make`
started while one runs is refused with one clear message (exit 2) while the first completes.

Each test works in a copy of this checkout (a `git clone` into tmp_path with the work tree's
own changes committed on top), sharing this checkout's venv through a symlink; nothing here
touches the checkout the tests run from. The rules are pattern rules, the same for every cell,
so the tests build two cells (FEW_CELLS), not the library. Every interrupt and every wait is
driven by an event in make's output, read line by line; the only time limit is a hang guard."""
import os
import queue
import re
import shutil
import signal
import subprocess
import threading
import time

import pytest

from conftest import ROOT
from driverows import jobs

FEW_CELLS = "drvhv_inv_1 drvhv_nand2_1"
HANG_GUARD_S = 900      # a make that takes this long is stuck: never a pass, never a timing gate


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


def _make(repo, *args):
    """`make` to its end; stdout and stderr apart, a hang past HANG_GUARD_S is a failure."""
    try:
        return subprocess.run(["make", f"-j{jobs()}", *args], cwd=repo, capture_output=True, text=True,
                              env=_env(), timeout=HANG_GUARD_S)
    except subprocess.TimeoutExpired:
        pytest.fail(f"make {' '.join(args)} did not finish within {HANG_GUARD_S} s (hang guard)")


class _Running:
    """A `make` in its own process group (a signal reaches it and every tool it runs), its
    stdout and stderr read line by line on a thread so the test can wait for a named step."""

    def __init__(self, repo, *args):
        self.args = " ".join(args)
        self.proc = subprocess.Popen(["make", f"-j{jobs()}", *args], cwd=repo, stdout=subprocess.PIPE,
                                     stderr=subprocess.STDOUT, text=True, env=_env(), start_new_session=True)
        self.lines, self._q = [], queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()

    def _read(self):
        for line in self.proc.stdout:
            self._q.put(line.rstrip("\n"))
        self._q.put(None)

    def _next(self, what):
        try:
            return self._q.get(timeout=HANG_GUARD_S)
        except queue.Empty:
            self.kill()
            pytest.fail(f"make {self.args}: no output for {HANG_GUARD_S} s while waiting for {what} (hang guard)")

    def wait_for(self, pattern, what):
        """Block until a line of make's output matches `pattern`; make ending first is a failure."""
        rx = re.compile(pattern)
        while (line := self._next(what)) is not None:
            self.lines.append(line)
            if rx.search(line):
                return line
        self.proc.wait()
        pytest.fail(f"make {self.args} ended (exit {self.proc.returncode}) before {what}:\n"
                    + "\n".join(self.lines[-30:]))

    def finish(self):
        """make's exit code and whole output, once it has ended."""
        while (line := self._next("make's end")) is not None:
            self.lines.append(line)
        return self.proc.wait(), "\n".join(self.lines)

    def signal(self, sig):
        os.killpg(self.proc.pid, sig)

    def kill(self):
        if self.proc.poll() is None:
            for sig in (signal.SIGCONT, signal.SIGKILL):    # a stopped group takes SIGKILL too; CONT first
                try:
                    os.killpg(self.proc.pid, sig)
                except ProcessLookupError:
                    pass
            self.proc.wait()


def _clean_build(repo):
    """A fresh build/ (the lock file stays, as `make clean` leaves it)."""
    for p in (repo / "build").glob("*"):
        shutil.rmtree(p) if p.is_dir() else p.unlink()


def _tracked_changes(repo):
    """Tracked files modified or deleted, and stray files outside the ignored build/."""
    return _git(repo, "status", "--porcelain")


def _assert_tree_clean(repo):
    changes = _tracked_changes(repo)
    assert changes == "", f"tracked files changed or stray files left:\n{changes}"


def _mtimes(repo):
    out = {}
    for top in ("build", "design", "lib", "reports", "tech"):
        for p in (repo / top).rglob("*"):
            if p.is_file() and p.name != ".lock":
                out[str(p.relative_to(repo))] = p.stat().st_mtime_ns
    return out


def _lock_held(repo):
    """build/.lock is held by another process (flock -n cannot take it)."""
    lock = repo / "build" / ".lock"
    return lock.exists() and subprocess.run(["flock", "-n", str(lock), "true"]).returncode != 0


def test_clone_starts_clean(repo):
    assert _tracked_changes(repo) == ""


@pytest.mark.parametrize("case", ["rules_not_yaml.yaml", "rules_duplicate_key.yaml"])
def test_malformed_rule_table_fails_and_changes_no_tracked_file(repo, case):
    """A bad tech/rules.yaml: the build's Python step exits 2 with one error line, make fails, and
    no tracked file other than the table itself is touched (the committed LEFs above all). The
    table is checked before any cell's step, so two cells prove it as well as the library."""
    _clean_build(repo)
    shutil.copy(ROOT / "tests" / "cases" / case, repo / "tech" / "rules.yaml")
    try:
        res = _make(repo, f"CELLS={FEW_CELLS}")
        assert res.returncode != 0
        errors = [ln for ln in res.stderr.splitlines() if ln.startswith("error:")]
        assert len(errors) == 1 and "rules.yaml" in errors[0], res.stderr[-2000:]
        assert ("'m1.2' given twice" if case == "rules_duplicate_key.yaml" else "not valid YAML") in errors[0]
        assert "Error 2" in res.stderr, res.stderr[-2000:]      # the exit code of the Python step
        assert _tracked_changes(repo) == " M tech/rules.yaml\n"
    finally:
        _git(repo, "checkout", "--", "tech/rules.yaml")
    assert _tracked_changes(repo) == ""


# make echoes a recipe line just before it runs it: each event is a named step of drvhv_inv_1 that
# has started (its GDS being written, Magic reading it in its work folder, its tracked LEF being
# regenerated)
STEPS = {
    "gds": r"-m driverows\.build --gds drvhv_inv_1$",
    "magic": r"^magic: drvhv_inv_1 -> build/mag/drvhv_inv_1\.mag$",
    "lef": r"-m driverows\.build --lef drvhv_inv_1$",
}


def _interrupted_rebuild(repo, step):
    _clean_build(repo)
    run = _Running(repo, f"CELLS={FEW_CELLS}")
    try:
        run.wait_for(STEPS[step], f"the {step} step of drvhv_inv_1")
        run.signal(signal.SIGINT)
        rc, out = run.finish()
    finally:
        run.kill()
    assert rc != 0, out[-2000:]       # interrupted, not finished
    _assert_tree_clean(repo)
    lefs = sorted((repo / "design" / "DRVHV_SKY130A").glob("*.lef"))
    assert lefs and all(p.stat().st_size > 0 for p in lefs)


@pytest.mark.parametrize("step", list(STEPS))
def test_interrupted_rebuild_leaves_every_tracked_file_intact(repo, step):
    """Ctrl-C (SIGINT to make's process group) once a named step of a rebuild from an empty build/
    has started: every tracked file is still there and unchanged (the LEF being rewritten above
    all), nothing half-written is left beside them, and make stops with a failure."""
    _interrupted_rebuild(repo, step)


def test_second_make_does_nothing(repo):
    """After a full `make` of two cells, a second one runs no recipe and changes no file's mtime.
    The views are built first and the test layouts after them (the order -j1 takes), so a
    test-layout step that rewrote the cells' GDS would make Magic run again. The rules are the
    same pattern for every cell: two cells show what 77 would."""
    _second_make(repo)


def _second_make(repo):
    _clean_build(repo)
    views = _make(repo, f"CELLS={FEW_CELLS}", "gds", "lef", "mag")
    assert views.returncode == 0, views.stderr[-3000:]
    first = _make(repo, f"CELLS={FEW_CELLS}")
    assert first.returncode == 0, first.stderr[-3000:]
    assert _tracked_changes(repo) == ""
    before = _mtimes(repo)
    assert sorted(k for k in before if k.startswith("build/mag/") and k.endswith(".mag")) == \
        [f"build/mag/{c}.mag" for c in sorted(FEW_CELLS.split())]
    # an mtime written in the same filesystem tick as the first make's would look unchanged;
    # this pause only makes a rewrite visible, it decides nothing about speed
    time.sleep(1.1)
    second = _make(repo, f"CELLS={FEW_CELLS}")
    assert second.returncode == 0, second.stderr[-3000:]
    assert second.stdout.strip() == "", f"the second make ran:\n{second.stdout}"   # no recipe, no magic run
    assert _mtimes(repo) == before
    _assert_tree_clean(repo)


def test_lef_deleted_by_hand_is_rebuilt(repo):
    """The LEF's rule targets a stamp; a LEF missing from the work tree still makes it rerun
    (one cell's LEF is the case; two cells built)."""
    built = _make(repo, f"CELLS={FEW_CELLS}")
    assert built.returncode == 0, built.stderr[-2000:]
    lef = repo / "design" / "DRVHV_SKY130A" / "drvhv_inv_1.lef"
    lef.unlink()
    res = _make(repo, f"CELLS={FEW_CELLS}")
    assert res.returncode == 0, res.stderr[-2000:]
    assert "--lef drvhv_inv_1" in res.stdout, res.stdout
    assert _tracked_changes(repo) == ""


def test_concurrent_make_is_refused_and_the_first_completes(repo):
    """A second `make` while one runs exits 2 with one message naming the reason; the first one
    finishes with every Magic view in place (two cells: the lock is per checkout, not per cell).
    The first make is held (SIGSTOP to its group) once its first GDS step has started, so the
    second surely meets a running make, then resumed."""
    _concurrent_make(repo)


def _concurrent_make(repo):
    _clean_build(repo)
    first = _Running(repo, f"CELLS={FEW_CELLS}")
    try:
        # a recipe line is echoed only by the make under the lock: the lock is held from here on
        first.wait_for(r"-m driverows\.build --gds drvhv_", "the first GDS step (the lock taken)")
        first.signal(signal.SIGSTOP)
        assert _lock_held(repo), "the first make's recipe ran but build/.lock is not held"
        second = _make(repo, f"CELLS={FEW_CELLS}")
        first.signal(signal.SIGCONT)
        rc, out = first.finish()
    finally:
        first.kill()
    assert second.returncode == 2, second.stderr
    assert "another make is running in this checkout" in second.stderr
    assert [ln for ln in second.stderr.splitlines() if ln.startswith("error:")] == \
        ["error: another make is running in this checkout (build/.lock is held)"], second.stderr
    assert second.stdout.strip() == "", second.stdout     # the refused make ran no recipe
    assert rc == 0, out[-3000:]
    mags = sorted(p.name for p in (repo / "build" / "mag").glob("*.mag"))
    assert mags == [f"{c}.mag" for c in sorted(FEW_CELLS.split())]
    assert not list((repo / "build" / "mag").glob(".*.*"))   # no Magic work folder left behind
    _assert_tree_clean(repo)


# ---- planted faults: each check above must catch a Makefile that breaks what it guards --------
def _faulty_clone(repo, tmp_path, patch):
    """A clone of the test clone with tests/faults/<patch> applied to its Makefile and committed
    (so only what make does shows in git status), the venv shared as in `repo`."""
    dst = tmp_path / "faulty"
    subprocess.run(["git", "clone", "-q", str(repo), str(dst)], check=True)
    res = subprocess.run(["git", "-C", str(dst), "apply", str(ROOT / "tests" / "faults" / patch)],
                         capture_output=True, text=True)
    assert res.returncode == 0, f"tests/faults/{patch} no longer applies to the Makefile:\n{res.stderr}"
    _git(dst, "-c", "user.name=t", "-c", "user.email=t@t", "commit", "-qam", patch)
    (dst / ".venv").symlink_to((ROOT / ".venv").resolve(), target_is_directory=True)
    os.utime(dst / "requirements.txt", (0, 0))
    return dst


FAULTS = {
    "make_no_lock.patch": (_concurrent_make, "build/.lock is not held"),
    "make_test_layouts_always_rerun.patch": (_second_make, r"(?s)the second make ran:.*--tests drvhv_inv_1"),
    "make_rules_step_deletes_a_lef.patch": (lambda r: _interrupted_rebuild(r, "gds"),
                                            r"(?s)tracked files changed.* D design/DRVHV_SKY130A/drvhv_inv_1\.lef"),
}


@pytest.mark.parametrize("patch", list(FAULTS))
def test_make_safety_checks_catch_a_planted_fault(repo, tmp_path, patch):
    """Each planted Makefile fault fails the check that guards it, with that check's own message
    (no lock: the concurrent check; a stamp always out of date: the second-make check; a tracked
    LEF deleted before its step: the interrupted-rebuild check at the GDS step)."""
    check, message = FAULTS[patch]
    faulty = _faulty_clone(repo, tmp_path, patch)
    with pytest.raises(AssertionError, match=message):
        check(faulty)


# ---- .gitignore: what the tools write beside a run never shows as a stray file ----------------
IGNORED = {"*.spef": "x.spef", "*.log": "a/b.log", "*.def": "c/d.def", "*.odb": "e.odb", "*.raw": "f/g.raw",
           "*.ext": "h.ext", "*.gds": "i/j.gds"}


def _ignored(repo, path):
    """git check-ignore's verdict on a path (need not exist) from the repository's .gitignore alone
    (no user-wide excludes file); an error is a failure, not a 'no'."""
    res = subprocess.run(["git", "-C", str(repo), "-c", "core.excludesFile=/dev/null", "check-ignore", "-q",
                          "--no-index", path], capture_output=True, text=True)
    assert res.returncode in (0, 1), f"git check-ignore {path}: exit {res.returncode}: {res.stderr}"
    return res.returncode == 0


@pytest.mark.parametrize("pattern", list(IGNORED))
def test_gitignore_hides_tool_outputs(pattern):
    """Each tool output's pattern is a line of .gitignore and git ignores an example path."""
    assert pattern in (ROOT / ".gitignore").read_text().splitlines()
    assert _ignored(ROOT, IGNORED[pattern]), f"{IGNORED[pattern]} is not ignored ({pattern})"


@pytest.mark.parametrize("pattern", list(IGNORED))
def test_gitignore_without_the_pattern_shows_the_file(pattern, tmp_path):
    """A copy of .gitignore with one pattern removed: its example is no longer ignored (so the
    pattern itself, not another line, hides it), the other examples still are."""
    subprocess.run(["git", "init", "-q", str(tmp_path)], check=True)
    lines = (ROOT / ".gitignore").read_text().splitlines()
    (tmp_path / ".gitignore").write_text("".join(f"{ln}\n" for ln in lines if ln != pattern))
    assert not _ignored(tmp_path, IGNORED[pattern])
    assert all(_ignored(tmp_path, ex) for p, ex in IGNORED.items() if p != pattern)
