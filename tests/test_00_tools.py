"""The tools a run needs: every EDA tool is found through PATH and checked before any
work; a missing tool, or one that hangs, is one error naming it and exit 2 (the code for bad
input), never a traceback with exit 1 (the code for "violations found") or a pass."""
import os
import stat
import subprocess
import sys
import textwrap
from pathlib import Path

import pytest

from conftest import ROOT
from driverows import DriverowsError, tools

# what .ci/run itself calls besides the EDA tools (no `make`: a check that wrongly passed would
# start `make test` here, and must fail instead)
CI_SHELL = ("bash", "dirname", "dpkg-query", "grep", "python3", "env")


def _bin_without(tmp_path, left_out, extra=()):
    """A PATH folder of links to every EDA tool but `left_out`, plus `extra` commands."""
    d = tmp_path / f"bin-no-{left_out}"
    d.mkdir()
    for t in tools.EDA_TOOLS + tuple(extra):
        real = subprocess.run(["bash", "-c", f"command -v {t}"], capture_output=True, text=True).stdout.strip()
        if t == "python3":   # the interpreter itself, not a version manager's shell shim
            real = subprocess.run(["python3", "-c", "import sys; print(sys.executable)"], capture_output=True,
                                  text=True).stdout.strip()
        assert real, f"{t} not on this machine's PATH"
        if t != left_out:
            (d / t).symlink_to(real)
    return d


def test_every_eda_tool_is_on_path():
    assert tools.missing() == []
    assert tools.main([]) == 0


@pytest.mark.parametrize("left_out", tools.EDA_TOOLS)
def test_each_missing_tool_is_named_alone(tmp_path, left_out):
    """One tool gone, all others there: exit 2 and the one line names that tool only."""
    path = _bin_without(tmp_path, left_out, extra=("python3",))
    res = subprocess.run([str(path / "python3"), "-m", "driverows.tools"], cwd=ROOT, capture_output=True, text=True,
                         env={"PATH": str(path), "PYTHONPATH": str(ROOT)})
    assert res.returncode == 2, res.stderr
    assert res.stderr.strip() == f"error: not found on PATH: {left_out}"


def test_ci_run_stops_before_any_work_when_a_tool_is_missing(tmp_path):
    """.ci/run with magic missing: exit 2 naming magic, before make (not on this PATH) starts."""
    path = _bin_without(tmp_path, "magic", extra=CI_SHELL)
    assert not (path / "make").exists()
    res = subprocess.run(["bash", str(ROOT / ".ci" / "run")], capture_output=True, text=True,
                         env={"PATH": str(path), "HOME": str(tmp_path)})
    assert res.returncode == 2, res.stdout + res.stderr
    assert "error: not found on PATH: magic" in res.stderr


def test_run_names_a_tool_missing_from_path(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(DriverowsError, match=r"^ngspice: not found on PATH"):
        tools.run(["ngspice", "-v"])


def test_run_names_a_tool_that_hangs(tmp_path):
    """The time-out is a hang guard: a stand-in that sleeps 60 s under a 2 s guard is an error
    naming it (a factor of 30 between the two, so machine speed cannot decide)."""
    stub = tmp_path / "hangs"
    stub.write_text("#!/bin/sh\nsleep 60\n")
    stub.chmod(stub.stat().st_mode | stat.S_IXUSR)
    with pytest.raises(DriverowsError, match=r"hangs did not finish within 2 s \(hang guard\)"):
        tools.run([str(stub)], timeout=2)


def test_a_check_without_its_tool_exits_2_naming_it(tmp_path):
    """checks.lvs on inv_1 with magic missing: one error line naming magic, exit 2."""
    path = _bin_without(tmp_path, "magic", extra=("python3",))
    res = subprocess.run([sys.executable, "-m", "checks.lvs", "drvhv_inv_1"], cwd=ROOT, capture_output=True,
                         text=True, env=dict(os.environ, PATH=str(path), PYTHONPATH=str(ROOT)))
    assert res.returncode == 2, res.stdout + res.stderr
    errors = [ln for ln in res.stderr.splitlines() if ln.startswith("error:")]
    assert len(errors) == 1 and "magic: not found on PATH" in errors[0], res.stderr
    assert "Traceback" not in res.stderr


def test_no_tool_path_is_written_into_the_code():
    """Tools are found through PATH: no /usr/local/bin or /usr/bin path in the Python sources."""
    hits = []
    for d in ("driverows", "checks", "bench", "tests"):
        for p in (ROOT / d).rglob("*.py"):
            if p.name == Path(__file__).name:
                continue
            for n, line in enumerate(p.read_text().splitlines(), 1):
                if "/usr/local/bin" in line or '"/usr/bin' in line:
                    hits.append(f"{p.relative_to(ROOT)}:{n}")
    assert not hits, hits


# ---- the one budget of cores every tool process draws from ----
def test_budget_never_runs_more_tools_than_it_holds():
    """Twelve tool runs from twelve threads under a budget of 3: three at a time, never four.
    (A budget of the test's own: the session's, tools.cores(), is in use by the stages.)"""
    import subprocess
    import threading
    budget, running, most, lock = tools.Cores(3), [0], [0], threading.Lock()

    def one():
        held = budget.take(1)
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        subprocess.run(["sleep", "0.2"])
        with lock:
            running[0] -= 1
        budget.give(held)
    ths = [threading.Thread(target=one) for _ in range(12)]
    [t.start() for t in ths]
    [t.join() for t in ths]
    assert most[0] == 3 == budget.most and budget.free == 3


def _queued(budget, n):
    """Wait (by count, a hang guard only) until n requests are queued."""
    import time
    for _ in range(20000):
        with budget.cond:
            if len(budget.queue) == n:
                return
        time.sleep(0.001)
    pytest.fail(f"never {n} requests queued (hang guard)")


def test_budget_serves_requests_in_order():
    """A request for the whole budget is not overtaken by a later single one: with 2 tokens
    held, B asks for 2, then C for 1; when the 2 come back B runs first, C only after B."""
    import threading
    budget, order = tools.Cores(2), []
    budget.take(2)

    def ask(name, n):
        budget.take(n)
        order.append(name)
        budget.give(n)
    b = threading.Thread(target=ask, args=("B", 2))
    b.start()
    _queued(budget, 1)
    c = threading.Thread(target=ask, args=("C", 1))
    c.start()
    _queued(budget, 2)
    assert order == []
    budget.give(2)
    b.join()
    c.join()
    assert order == ["B", "C"] and budget.free == 2


def test_budget_caps_a_request_at_its_size():
    """Asking for more than the whole budget takes the whole budget (never waits forever)."""
    budget = tools.Cores(2)
    assert budget.take(5) == 2 and budget.free == 0
    budget.give(2)
    assert budget.take(0) == 1
