"""drvhv_fill_1: filler, 1 site(s) wide: rails, nwell and hvi, no devices."""
from driverows.cells import fill

CELL = {"name": "drvhv_fill_1", "class": "SPACER", "pins": {"VPWR": "POWER", "VGND": "GROUND"}}


def generate(row):
    return fill(row, "drvhv_fill_1", sites=1)
