"""drvhv_tiehi: tie-high, HI = 1 through a PCH_5C1F0 drain (never the rail itself, so an input
tied to it sees a device, not a rail, in an ESD event). The pfet's gate is held low by a
diode-connected NCH_3C1F0 (gate = drain = t, about one threshold above VGND)."""
from driverows.gates import gate_cell

CELL = {"name": "drvhv_tiehi", "class": "CORE", "function": "1",
        "inputs": [], "outputs": {"HI": "1"},
        "pins": {"HI": "SIGNAL", "VPWR": "POWER", "VGND": "GROUND", "VPB": "POWER", "VNB": "GROUND"}}
NCH, PCH = "NCH_3C1F0", "PCH_5C1F0"
# transistor-level description (schematic, LVS reference): name, drain, gate, source, mult
DEVICES = [("MN1", "t", "t", "VGND", 1), ("MP1", "HI", "t", "VPWR", 1)]
# layout: one gate column shared by the nfet (diode) and the pfet (output)
SEGMENTS = [{"gates": ["t"], "n": ["VGND", "t"], "p": ["VPWR", "HI"]}]


def generate(row):
    return gate_cell(row, CELL["name"], NCH, PCH, SEGMENTS, ["HI"])
