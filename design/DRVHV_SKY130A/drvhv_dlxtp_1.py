"""drvhv_dlxtp_1: transparent-high D latch (D, GATE, Q). Static, ratio-free: the four-NAND
gated latch (sn = !(D & GATE), rn = !(sn & GATE) = D while GATE is high, so the set and reset
inputs never fall together), Q buffered by an inverter from QN. NCH_3C1F0 / PCH_5C1F0."""
from driverows.gates import gate_cell, inverter, nand

CELL = {"name": "drvhv_dlxtp_1", "class": "CORE", "function": "IQ",
        "sequential": {"kind": "latch", "enable": "GATE", "data_in": "D"},
        "inputs": ["D", "GATE"], "outputs": {"Q": "IQ"},
        "pins": {"D": "SIGNAL", "GATE": "SIGNAL", "Q": "SIGNAL",
                 "VPWR": "POWER", "VGND": "GROUND", "VPB": "POWER", "VNB": "GROUND"}}
NCH, PCH = "NCH_3C1F0", "PCH_5C1F0"
# transistor-level description (schematic, LVS reference): name, drain, gate, source, mult
#   g1: sn = !(D & GATE)      g2: rn = !(sn & GATE)
#   g3: qi = !(sn & qb)       g4: qb = !(rn & qi)       Q = !qb
DEVICES = [("MN1a", "g1_s1", "D", "VGND", 1), ("MN1b", "sn", "GATE", "g1_s1", 1),
           ("MP1a", "sn", "D", "VPWR", 1), ("MP1b", "sn", "GATE", "VPWR", 1),
           ("MN2a", "g2_s1", "sn", "VGND", 1), ("MN2b", "rn", "GATE", "g2_s1", 1),
           ("MP2a", "rn", "sn", "VPWR", 1), ("MP2b", "rn", "GATE", "VPWR", 1),
           ("MN3a", "g3_s1", "sn", "VGND", 1), ("MN3b", "qi", "qb", "g3_s1", 1),
           ("MP3a", "qi", "sn", "VPWR", 1), ("MP3b", "qi", "qb", "VPWR", 1),
           ("MN4a", "g4_s1", "rn", "VGND", 1), ("MN4b", "qb", "qi", "g4_s1", 1),
           ("MP4a", "qb", "rn", "VPWR", 1), ("MP4b", "qb", "qi", "VPWR", 1),
           ("MN5", "Q", "qb", "VGND", 1), ("MP5", "Q", "qb", "VPWR", 1)]
# layout: gates in signal order, each output stripe facing the gates it feeds
SEGMENTS = [nand(["D", "GATE"], "sn", "g1"),
            nand(["sn", "GATE"], "rn", "g2"),
            nand(["sn", "qb"], "qi", "g3"),
            nand(["rn", "qi"], "qb", "g4"),
            inverter("qb", "Q")]


def generate(row):
    return gate_cell(row, CELL["name"], NCH, PCH, SEGMENTS, ["D", "GATE", "Q"])
