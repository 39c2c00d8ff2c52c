"""driverows: thick-oxide (g5v0d10v5) standard cells for SkyWater sky130."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = "DRVHV_SKY130A"
DESIGN_DIR = ROOT / "design" / LIBRARY
BUILD_DIR = ROOT / "build"
LIB_DIR_NAME = "lib"


class DriverowsError(Exception):
    """One clear message for bad input (rule table, PDK, cell name)."""


def jobs():
    """Parallel tool processes to run. This host shows 8 CPUs but delivers about two cores,
    and simulator processes slow down far more than linearly when oversubscribed (nine
    ngspice runs on two cores took 30x longer than one after another), so the default is
    the CI machine's two; DRIVEROWS_JOBS overrides it."""
    import os
    return max(1, int(os.environ.get("DRIVEROWS_JOBS", "2")))
