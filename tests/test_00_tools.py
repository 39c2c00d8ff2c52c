"""The tools a run needs: every EDA tool is found through PATH and checked before any
work; a missing tool, or one that hangs, is one error naming it and exit 2 (the code for bad
input), never a traceback with exit 1 (the code for "violations found") or a pass. A tool that
ran but did not do its job (non-zero exit, no output, an output file missing or empty, a value
that is not a number) is one error line naming it and its log (tools.expect, tools.printed)."""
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


def test_run_names_a_tool_that_cannot_start(tmp_path):
    """A stand-in that is found but cannot be started (a folder, which nobody may execute; a
    script whose interpreter line names a missing program): an error naming it as such, neither
    an OSError nor 'not found on PATH'."""
    folder = tmp_path / "folder"
    folder.mkdir()
    with pytest.raises(DriverowsError, match=r"folder: cannot start \(Permission denied\)"):
        tools.run([str(folder)])
    script = tmp_path / "orphan"
    script.write_text(f"#!{tmp_path / 'no-such-interpreter'}\n")
    script.chmod(0o755)
    with pytest.raises(DriverowsError, match=r"orphan: cannot start \(the interpreter its first line names"):
        tools.run([str(script)])


def test_run_names_a_missing_work_folder(tmp_path):
    """A work folder that does not exist is named as such, not blamed on the tool."""
    with pytest.raises(DriverowsError, match=r"^true: its work folder .*nowhere does not exist"):
        tools.run(["true"], cwd=tmp_path / "nowhere")


def _stand_in(tmp_path, name, script):
    stub = tmp_path / name
    stub.write_text(script)
    stub.chmod(0o755)
    return stub


@pytest.mark.parametrize("script, words", [
    pytest.param("#!/bin/sh\necho 'Segmentation fault'\nexit 139\n", ("exited 139", "Segmentation fault"),
                 id="exit_nonzero"),
    pytest.param("#!/bin/sh\nkill -SEGV $$\n", ("killed by signal 11", "no output"), id="killed"),
    pytest.param("#!/bin/sh\nexit 0\n", ("exited 0 with no output",), id="no_output"),
    pytest.param("#!/bin/sh\necho done\n", ("wrote no", "out.txt"), id="output_missing"),
    pytest.param("#!/bin/sh\n: > out.txt\necho done\n", ("wrote an empty", "out.txt"), id="output_empty"),
])
def test_expect_refuses_a_run_that_did_not_do_its_job(script, words, tmp_path):
    """tools.expect on a stand-in's run: a non-zero exit, a kill, no output, an output file
    missing or empty is one error line naming the tool and the log its output is kept in; a
    file an earlier run left is removed first by tools.clear, so it is never read as this run's."""
    stub = _stand_in(tmp_path, "standin", script)
    out_file, log = tmp_path / "out.txt", tmp_path / "standin.log"
    out_file.write_text("an earlier run's output\n")
    tools.clear(out_file, log)
    assert not out_file.exists()
    code, out = tools.run([str(stub)], cwd=tmp_path)
    with pytest.raises(DriverowsError) as err:
        tools.expect("standin", code, out, log, "a deck", outputs=[out_file])
    msg = str(err.value)
    assert "\n" not in msg and msg.startswith("standin on a deck ") and str(log) in msg, msg
    assert all(w in msg for w in words), msg
    assert log.read_text() == out


def test_expect_passes_a_run_that_did_its_job(tmp_path):
    stub = _stand_in(tmp_path, "standin", "#!/bin/sh\necho 1 > out.txt\necho done\n")
    code, out = tools.run([str(stub)], cwd=tmp_path)
    assert tools.expect("standin", code, out, tmp_path / "s.log", "a deck", outputs=[tmp_path / "out.txt"]) == out
    # a tool whose product is a file may print nothing
    stub = _stand_in(tmp_path, "quiet", "#!/bin/sh\necho 1 > out.txt\n")
    code, out = tools.run([str(stub)], cwd=tmp_path)
    tools.expect("quiet", code, out, tmp_path / "q.log", "a deck", outputs=[tmp_path / "out.txt"], prints=False)


@pytest.mark.parametrize("line", ["v_y_0 = 3.3e+", "v_y_0 = abc", "v_y_0 = nan", "v_y_0 = inf", "v_y_0 ="],
                         ids=["cut_exponent", "word", "nan", "inf", "empty"])
def test_printed_refuses_a_garbled_value(line):
    """A `name = value` line whose value is not a finite number is an unparsed line, naming the
    line and the log: never half read (3.3e+ as 3.3), never passed over."""
    out = f"Circuit: bench\nv_y_1 = 1.0e-08\n{line}\n"
    with pytest.raises(DriverowsError, match=r"^bench tt: unparsed line 3 of deck\.log: "):
        tools.printed(out, r"v_\w+", "deck.log", "bench tt")


def test_printed_reads_the_values():
    out = "Doing analysis at TEMP = 25.000000\nv_y_0               =  3.300000e+00\nST_X0_GS = 1.5\nother = x\n"
    assert tools.printed(out, r"v_\w+", "l", "w") == {"v_y_0": 3.3}
    assert tools.printed(out, r"st_\w+", "l", "w") == {"st_x0_gs": 1.5}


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
