"""The one way driverows starts an outside tool (magic, netgen, klayout, xschem, ngspice, yosys,
openroad, sta, iverilog, vvp). A tool missing from PATH, or one that hangs, is a DriverowsError
naming it (exit 2 from a command line), never a traceback or a pass. Time-outs are hang guards
only: no outcome depends on them.

A tool that ran but did not do its job (exited non-zero, printed nothing, left an output missing
or empty) is judged by `expect`: one line naming the tool, its exit and the log file its output is
kept in (the output itself stays out of the message, so the error is one line). `clear` removes a
tool's outputs before it starts: a file an earlier run left is never read as this run's.

`python -m driverows.tools` checks that every EDA tool the project calls is on PATH (exit 2
naming the missing ones): `make test` and .ci/run call it before any work."""
import collections
import itertools
import math
import os
import re
import shutil
import subprocess
import sys
import threading
from pathlib import Path

from . import NGSPICE_ONE_THREAD, DriverowsError, jobs

# every EDA tool the Makefile, checks/ and driverows/ call, found through PATH
EDA_TOOLS = ("magic", "netgen", "klayout", "xschem", "ngspice", "yosys", "openroad", "sta", "iverilog", "vvp")

HANG_GUARD_S = 3600


class Cores:
    """The one budget of cores every tool process started by this Python process draws from:
    `total` tokens; a tool holds `n` while it runs. Stages that run side by side (DRC, LVS,
    characterisation, block flows) share it, so at most `total` tool processes run at once
    however the work is nested. Tokens go in the order asked: a flow asking for four is not
    starved by a stream of single simulator runs."""

    def __init__(self, total):
        self.total, self.free, self.most = total, total, 0   # most: high-water mark, for the test
        self.cond, self.queue, self.tickets = threading.Condition(), collections.deque(), itertools.count()

    def take(self, n=1):
        n = max(1, min(n, self.total))
        with self.cond:
            ticket = next(self.tickets)
            self.queue.append(ticket)
            self.cond.wait_for(lambda: self.queue[0] == ticket and self.free >= n)
            self.queue.popleft()
            self.free -= n
            self.most = max(self.most, self.total - self.free)
            self.cond.notify_all()
        return n

    def give(self, n):
        with self.cond:
            self.free += n
            self.cond.notify_all()


_CORES, _CORES_LOCK = [], threading.Lock()


def cores():
    """This process's budget: jobs() tokens (DRIVEROWS_JOBS, else the CPUs it may use)."""
    with _CORES_LOCK:
        if not _CORES:
            _CORES.append(Cores(jobs()))
        return _CORES[0]


def run(cmd, *, cwd=None, env=None, timeout=HANG_GUARD_S, merge=False, stdin=subprocess.DEVNULL, ncores=1):
    """subprocess.run with text capture, holding `ncores` of the budget while the tool runs:
    (returncode, output). merge: stderr into stdout, else the two concatenated (stdout first)."""
    tool = str(cmd[0])
    budget = cores()
    held = budget.take(ncores)
    try:
        p = subprocess.run(cmd, cwd=cwd, env=env, text=True, stdin=stdin, timeout=timeout,
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT if merge else subprocess.PIPE)
    except FileNotFoundError:
        if cwd is not None and not Path(cwd).is_dir():     # subprocess names the folder the same way
            raise DriverowsError(f"{tool}: its work folder {cwd} does not exist") from None
        if shutil.which(tool, path=(env or os.environ).get("PATH")):   # there, but its interpreter is not
            raise DriverowsError(f"{tool}: cannot start (the interpreter its first line names is missing)") \
                from None
        raise DriverowsError(f"{tool}: not found on PATH (needed by driverows; see README, set-up)") from None
    except OSError as exc:     # found but cannot start: not executable, a bad interpreter line
        raise DriverowsError(f"{tool}: cannot start ({exc.strerror or exc})") from None
    except subprocess.TimeoutExpired:
        raise DriverowsError(f"{tool} did not finish within {timeout} s (hang guard): {' '.join(map(str, cmd))[:300]}") \
            from None
    finally:
        budget.give(held)
    return p.returncode, p.stdout if merge else p.stdout + (p.stderr or "")


def clear(*paths):
    """Remove the files a tool is about to write (its outputs, its log), so what is read after it
    ran is this run's or nothing."""
    for p in paths:
        Path(p).unlink(missing_ok=True)


def exit_text(code):
    """'exited N', or 'killed by signal N' (subprocess gives a signal as a negative code)."""
    return f"killed by signal {-code}" if code < 0 else f"exited {code}"


def last_line(out):
    """The output's last non-blank line, shortened to one line of at most 160 characters."""
    lines = [ln.strip() for ln in (out or "").splitlines() if ln.strip()]
    return (lines[-1][:157] + "...") if lines and len(lines[-1]) > 160 else (lines[-1] if lines else "")


def keep_log(out, log):
    """Write a tool's output to `log` (a file the error line names) and return its path."""
    log = Path(log)
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(out or "")
    return log


def expect(tool, code, out, log, what, outputs=(), prints=True):
    """The verdict on one tool run that must succeed: its output is kept in `log`; a non-zero
    exit, no output where it must print its answer (`prints`), or a file of `outputs` missing or
    empty is a DriverowsError of one line naming the tool, `what` it ran on, the exit and the log.
    Returns the output."""
    log = keep_log(out, log)
    tail = last_line(out)
    said = f"last line: {tail!r}" if tail else "no output"
    if code != 0:
        raise DriverowsError(f"{tool} on {what} {exit_text(code)} ({said}; log {log})")
    if prints and not tail:
        raise DriverowsError(f"{tool} on {what} exited 0 with no output (log {log})")
    for f in map(Path, outputs):
        if not f.is_file() or f.stat().st_size == 0:
            raise DriverowsError(f"{tool} on {what} exited 0 but wrote {'no' if not f.is_file() else 'an empty'} "
                                 f"{f} ({said}; log {log})")
    return out


def printed(out, names, log, what):
    """{name: float} of the `name = value` lines a tool printed whose name matches the regex `names`
    (the whole name; keys in lower case, as ngspice prints its vectors). A matching line whose value
    is not a finite number is an unparsed line: a DriverowsError naming its line of `log` (a garbled
    value is never read as a figure, nor passed over)."""
    got = {}
    for n, line in enumerate((out or "").splitlines(), 1):
        m = re.match(rf"^\s*({names})\s*=\s*(\S*)", line, re.I)
        if not m:
            continue
        try:
            value = float(m.group(2))
        except ValueError:
            value = None
        if value is None or not math.isfinite(value):
            raise DriverowsError(f"{what}: unparsed line {n} of {log}: {line.strip()[:120]!r}")
        got[m.group(1).lower()] = value
    return got


def one_thread(deck_text):
    """True when every .control block of the deck sets one ngspice thread before anything else
    runs (ngspice starts 2 OpenMP threads per process otherwise; the pool owns the cores)."""
    blocks = re.findall(r"^\.control\s*\n(.*?)^\.endc", deck_text, re.M | re.S | re.I)
    return bool(blocks) and all(
        any(l.strip() == NGSPICE_ONE_THREAD for l in b.splitlines()[:3]) for b in blocks)


def ngspice(deck, cwd, timeout=HANG_GUARD_S):
    """ngspice -b on a deck in cwd: (returncode, stdout + stderr). A deck without its one-thread
    line is refused before it runs."""
    text = (Path(cwd) / deck).read_text()
    if not one_thread(text):
        raise DriverowsError(f"{Path(cwd) / deck}: deck has no .control block starting with "
                             f"'{NGSPICE_ONE_THREAD}' (one thread per ngspice run)")
    return run(["ngspice", "-b", str(deck)], cwd=cwd, timeout=timeout)


def missing(tools=EDA_TOOLS):
    return [t for t in tools if shutil.which(t) is None]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    gone = missing(tuple(argv) or EDA_TOOLS)
    if gone:
        print(f"error: not found on PATH: {' '.join(gone)}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
