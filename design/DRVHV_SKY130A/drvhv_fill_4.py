"""drvhv_fill_4: filler, 4 site(s) wide: rails, nwell and hvi, no devices."""
from driverows.cells import fill

CELL = {"name": "drvhv_fill_4", "class": "SPACER", "pins": {"VPWR": "POWER", "VGND": "GROUND"}}


def generate(row):
    return fill(row, "drvhv_fill_4", sites=4)
