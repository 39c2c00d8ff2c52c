"""driverows: thick-oxide (g5v0d10v5) standard cells for SkyWater sky130."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = "DRVHV_SKY130A"
DESIGN_DIR = ROOT / "design" / LIBRARY
BUILD_DIR = ROOT / "build"
LIB_DIR_NAME = "lib"


class DriverowsError(Exception):
    """One clear message for bad input (rule table, PDK, cell name)."""
