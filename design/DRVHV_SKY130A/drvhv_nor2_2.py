"""drvhv_nor2_2: 2-input NOR, Y = !(A | B), twice drvhv_nor2_1: four A-B stacks of
PCH_5C1F0 in parallel, four NCH_2C1F0 per input."""
from driverows.gates import gate_cell

CELL = {"name": "drvhv_nor2_2", "class": "CORE", "function": "!(A|B)",
        "inputs": ["A", "B"], "outputs": {"Y": "!(A|B)"},
        "pins": {"A": "SIGNAL", "B": "SIGNAL", "Y": "SIGNAL", "VPWR": "POWER", "VGND": "GROUND", "VPB": "POWER", "VNB": "GROUND"}}
NCH, PCH = "NCH_2C1F0", "PCH_5C1F0"
# transistor-level description (schematic, LVS reference): name, drain, gate, source, mult
DEVICES = [("MP1", "p1", "A", "VPWR", 1),
           ("MP2", "Y", "B", "p1", 1),
           ("MP3", "Y", "B", "p2", 1),
           ("MP4", "p2", "A", "VPWR", 1),
           ("MP5", "p3", "A", "VPWR", 1),
           ("MP6", "Y", "B", "p3", 1),
           ("MP7", "Y", "B", "p4", 1),
           ("MP8", "p4", "A", "VPWR", 1),
           ("MN1", "Y", "A", "VGND", 4),
           ("MN2", "Y", "B", "VGND", 4)]
# layout: gate columns left to right, S/D stripe nets between them (nfet row, pfet row)
SEGMENTS = [{"gates": ["A", "B", "B", "A", "A", "B", "B", "A"], "n": ["VGND", "Y", "VGND", "Y", "VGND", "Y", "VGND", "Y", "VGND"], "p": ["VPWR", "p1", "Y", "p2", "VPWR", "p3", "Y", "p4", "VPWR"]}]


def generate(row):
    return gate_cell(row, CELL["name"], NCH, PCH, SEGMENTS, ["A", "B", "Y"], columns=["Y"])
