"""drvhv_tielo: tie-low, LO = 0 through an NCH_3C1F0 drain (never the rail itself). The
nfet's gate is held high by a diode-connected PCH_5C1F0 (gate = drain = t, about one
threshold below VPWR)."""
from driverows.gates import gate_cell

CELL = {"name": "drvhv_tielo", "class": "CORE", "function": "0",
        "inputs": [], "outputs": {"LO": "0"},
        "pins": {"LO": "SIGNAL", "VPWR": "POWER", "VGND": "GROUND", "VPB": "POWER", "VNB": "GROUND"}}
NCH, PCH = "NCH_3C1F0", "PCH_5C1F0"
# transistor-level description (schematic, LVS reference): name, drain, gate, source, mult
DEVICES = [("MN1", "LO", "t", "VGND", 1), ("MP1", "t", "t", "VPWR", 1)]
# layout: one gate column shared by the nfet (output) and the pfet (diode)
SEGMENTS = [{"gates": ["t"], "n": ["VGND", "LO"], "p": ["VPWR", "t"]}]


def generate(row):
    return gate_cell(row, CELL["name"], NCH, PCH, SEGMENTS, ["LO"])
