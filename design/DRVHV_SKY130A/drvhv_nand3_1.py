"""drvhv_nand3_1: 3-input NAND, Y = !(A & B & C). Two A-B-C stacks of NCH_3C1F0 in
parallel (pull-down about drvhv_inv_1"s), two PCH_5C1F0 per input."""
from driverows.gates import gate_cell

CELL = {"name": "drvhv_nand3_1", "class": "CORE", "function": "!(A&B&C)",
        "inputs": ["A", "B", "C"], "outputs": {"Y": "!(A&B&C)"},
        "pins": {"A": "SIGNAL", "B": "SIGNAL", "C": "SIGNAL", "Y": "SIGNAL", "VPWR": "POWER", "VGND": "GROUND", "VPB": "POWER", "VNB": "GROUND"}}
NCH, PCH = "NCH_3C1F0", "PCH_5C1F0"
# transistor-level description (schematic, LVS reference): name, drain, gate, source, mult
DEVICES = [("MN1", "n1", "A", "VGND", 1),
           ("MN2", "n2", "B", "n1", 1),
           ("MN3", "Y", "C", "n2", 1),
           ("MN4", "Y", "C", "n3", 1),
           ("MN5", "n3", "B", "n4", 1),
           ("MN6", "n4", "A", "VGND", 1),
           ("MP1", "Y", "A", "VPWR", 2),
           ("MP2", "Y", "B", "VPWR", 2),
           ("MP3", "Y", "C", "VPWR", 2)]
# layout: gate columns left to right, S/D stripe nets between them (nfet row, pfet row)
SEGMENTS = [{"gates": ["A", "B", "C", "C", "B", "A"], "n": ["VGND", "n1", "n2", "Y", "n3", "n4", "VGND"], "p": ["VPWR", "Y", "VPWR", "Y", "VPWR", "Y", "VPWR"]}]


def generate(row):
    return gate_cell(row, CELL["name"], NCH, PCH, SEGMENTS, ["A", "B", "C", "Y"], columns=["Y"])
