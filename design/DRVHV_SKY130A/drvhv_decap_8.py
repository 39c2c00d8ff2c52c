"""drvhv_decap_8: decoupling capacitor between VPWR and VGND, 8 gate columns.
A cross-coupled pair holds hi at VPWR and lo at VGND (no gate on a rail directly, as for the
tie cells); nfet gates on hi over VGND diffusion and pfet gates on lo under VPWR diffusion
form the capacitance. NCH_3C1F0 / PCH_5C1F0."""
from driverows.gates import gate_cell

CELL = {"name": "drvhv_decap_8", "class": "SPACER", "function": "",
        "inputs": [], "outputs": {},
        "pins": {"VPWR": "POWER", "VGND": "GROUND", "VPB": "POWER", "VNB": "GROUND"}}
NCH, PCH = "NCH_3C1F0", "PCH_5C1F0"
# transistor-level description (schematic, LVS reference): name, drain, gate, source, mult
# MN1/MP1: the cross-coupled pair; MNC: nfet caps (gate hi), MPC: pfet caps (gate lo); the
# off devices (nfet gate lo, pfet gate hi) on rail diffusion are listed as they are drawn.
DEVICES = [("MN1", "lo", "hi", "VGND", 1), ("MP1", "hi", "lo", "VPWR", 1),
           ("MNC", "VGND", "hi", "VGND", 3), ("MNO", "VGND", "lo", "VGND", 3),
           ("MNL", "lo", "lo", "VGND", 1), ("MPC", "VPWR", "lo", "VPWR", 3),
           ("MPO", "VPWR", "hi", "VPWR", 3), ("MPH", "hi", "hi", "VPWR", 1)]
# layout: gate columns hi, lo alternating; stripes between them (nfet row, pfet row)
SEGMENTS = [{"gates": ["hi", "lo", "hi", "lo", "hi", "lo", "hi", "lo"], "n": ["VGND", "lo", "VGND", "VGND", "VGND", "VGND", "VGND", "VGND", "VGND"], "p": ["VPWR", "hi", "VPWR", "VPWR", "VPWR", "VPWR", "VPWR", "VPWR", "VPWR"]}]


def generate(row):
    return gate_cell(row, CELL["name"], NCH, PCH, SEGMENTS, [])
