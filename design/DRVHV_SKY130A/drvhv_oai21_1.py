"""drvhv_oai21_1: OR-AND-invert, Y = !((A1 | A2) & B1). Two NCH_3C1F0 per input, A1||A2 in
series with B1; two A1-A2 PCH_5C1F0 stacks and two B1 PCH_5C1F0 in parallel (every pull-up
path as strong as drvhv_inv_1's pfet)."""
from driverows.gates import gate_cell

CELL = {"name": "drvhv_oai21_1", "class": "CORE", "function": "!((A1|A2)&B1)",
        "inputs": ["A1", "A2", "B1"], "outputs": {"Y": "!((A1|A2)&B1)"},
        "pins": {"A1": "SIGNAL", "A2": "SIGNAL", "B1": "SIGNAL", "Y": "SIGNAL", "VPWR": "POWER", "VGND": "GROUND", "VPB": "POWER", "VNB": "GROUND"}}
NCH, PCH = "NCH_3C1F0", "PCH_5C1F0"
# transistor-level description (schematic, LVS reference): name, drain, gate, source, mult
DEVICES = [("MN1", "n1", "A1", "VGND", 2), ("MN2", "n1", "A2", "VGND", 2), ("MN3", "Y", "B1", "n1", 2),
           ("MP1", "p1", "A1", "VPWR", 1), ("MP2", "Y", "A2", "p1", 1), ("MP3", "Y", "A2", "p2", 1),
           ("MP4", "p2", "A1", "VPWR", 1), ("MP5", "Y", "B1", "VPWR", 2)]
# layout: gate columns left to right, S/D stripe nets between them (nfet row, pfet row)
SEGMENTS = [{"gates": ["A1", "A2", "A2", "A1", "B1", "B1"], "n": ["n1", "VGND", "n1", "VGND", "n1", "Y", "n1"],
             "p": ["VPWR", "p1", "Y", "p2", "VPWR", "Y", "VPWR"]}]


def generate(row):
    return gate_cell(row, CELL["name"], NCH, PCH, SEGMENTS, ["A1", "A2", "B1", "Y"], columns=["Y"])
