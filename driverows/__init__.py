"""driverows: thick-oxide (g5v0d10v5) standard cells for SkyWater sky130."""
import os
from pathlib import Path

# We run tool processes side by side (jobs()). ngspice is built with OpenMP, whose idle
# threads busy-wait by default: two ngspice processes pinned to two cores ran 27x slower
# (1 m 27 s instead of 3.2 s for a function check) until OMP_WAIT_POLICY=PASSIVE. One
# OpenMP thread per simulator process too, unless the caller says otherwise.
os.environ.setdefault("OMP_WAIT_POLICY", "PASSIVE")
os.environ.setdefault("OMP_NUM_THREADS", "1")

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = "DRVHV_SKY130A"
DESIGN_DIR = ROOT / "design" / LIBRARY
BUILD_DIR = ROOT / "build"
LIB_DIR_NAME = "lib"


class DriverowsError(Exception):
    """One clear message for bad input (rule table, PDK, cell name)."""


def jobs():
    """Parallel tool processes to run: the CI machine's two cores by default (ngspice's
    OpenMP busy-waiting, which once made parallel runs 30x slower, is switched off above);
    DRIVEROWS_JOBS overrides it."""
    return max(1, int(os.environ.get("DRIVEROWS_JOBS", "2")))
