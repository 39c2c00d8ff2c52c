"""The one way driverows starts an outside tool (magic, netgen, klayout, xschem, ngspice, yosys,
openroad, sta, iverilog, vvp). A tool missing from PATH, or one that hangs, is a DriverowsError
naming it (exit 2 from a command line), never a traceback or a pass. Time-outs are hang guards
only: no outcome depends on them.

`python -m driverows.tools` checks that every EDA tool the project calls is on PATH (exit 2
naming the missing ones): `make test` and .ci/run call it before any work."""
import collections
import itertools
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
        raise DriverowsError(f"{tool}: not found on PATH (needed by driverows; see README, set-up)") from None
    except subprocess.TimeoutExpired:
        raise DriverowsError(f"{tool} did not finish within {timeout} s (hang guard): {' '.join(map(str, cmd))[:300]}") \
            from None
    finally:
        budget.give(held)
    return p.returncode, p.stdout if merge else p.stdout + (p.stderr or "")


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
