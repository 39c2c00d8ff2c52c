"""driverows: thick-oxide (g5v0d10v5) standard cells for SkyWater sky130."""
import functools
import math
import numbers
import os
import sys
from pathlib import Path

# We run tool processes side by side (jobs()). ngspice is built with OpenMP, whose idle
# threads busy-wait by default: two ngspice processes pinned to two cores ran 27x slower
# (1 m 27 s instead of 3.2 s for a function check) until OMP_WAIT_POLICY=PASSIVE.
os.environ.setdefault("OMP_WAIT_POLICY", "PASSIVE")
os.environ.setdefault("OMP_NUM_THREADS", "1")
# ngspice ignores OMP_NUM_THREADS and runs 2 threads (the kit's spinit sets none): every deck
# we write sets one itself in its .control block, so a pool of N workers runs N threads.
NGSPICE_ONE_THREAD = "set num_threads=1"

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = "DRVHV_SKY130A"
DESIGN_DIR = ROOT / "design" / LIBRARY
BUILD_DIR = ROOT / "build"
LIB_DIR_NAME = "lib"


class DriverowsError(Exception):
    """One clear message for bad input (rule table, PDK, cell name)."""


def finite(value, what):
    """value as a float when it is a finite real number; None, text, a bool, NaN or infinity is a
    DriverowsError naming `what` (a verdict on a value that is not there never passes)."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise DriverowsError(f"{what} is {value!r}, not a number")
    return float(value)


def jobs():
    """Parallel tool processes to run: by default the CPUs this process may use
    (len(os.sched_getaffinity(0)), so `taskset -c 0,1` gives 2 and an 8-core machine 8;
    ngspice's OpenMP busy-waiting, which once made parallel runs 30x slower, is switched
    off above). DRIVEROWS_JOBS overrides it; a value that is not an integer >= 1 is a
    DriverowsError naming it."""
    raw = os.environ.get("DRIVEROWS_JOBS")
    if raw is None or raw.strip() == "":
        try:
            return max(1, len(os.sched_getaffinity(0)))
        except AttributeError:   # no sched_getaffinity on this platform
            return max(1, os.cpu_count() or 1)
    try:
        n = int(raw.strip())
    except ValueError:
        raise DriverowsError(f"DRIVEROWS_JOBS={raw!r} is not an integer (want a count of parallel jobs >= 1)") \
            from None
    if n < 1:
        raise DriverowsError(f"DRIVEROWS_JOBS={raw!r} is below 1 (want a count of parallel jobs >= 1)")
    return n


def command(main):
    """A module's main(argv): bad input (a DriverowsError) is one line on stderr and exit 2."""
    @functools.wraps(main)
    def run(argv=None):
        try:
            return main(argv)
        except DriverowsError as exc:
            print(f"error: {exc}", file=sys.stderr)
            return 2
    return run
