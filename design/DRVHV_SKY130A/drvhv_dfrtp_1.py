"""drvhv_dfrtp_1: positive-edge D flip-flop with active-low asynchronous reset RESET_B, output
Q. Static, ratio-free: three cross-coupled NAND latches (the classic six-NAND edge-triggered
flop, every node driven by a complementary gate, no transmission gate or weak keeper to
size against ss/ff or 5 V), Q buffered by an inverter from the slave's QN. NCH_3C1F0 /
PCH_5C1F0, one finger per device."""
from driverows.gates import gate_cell, inverter, nand

CELL = {"name": "drvhv_dfrtp_1", "class": "CORE", "function": "IQ",
        "sequential": {"kind": "ff", "clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"},
        "inputs": ["CLK", "D", "RESET_B"], "outputs": {"Q": "IQ"},
        "pins": {"CLK": "SIGNAL", "D": "SIGNAL", "RESET_B": "SIGNAL", "Q": "SIGNAL",
                 "VPWR": "POWER", "VGND": "GROUND", "VPB": "POWER", "VNB": "GROUND"}}
NCH, PCH = "NCH_3C1F0", "PCH_5C1F0"
# transistor-level description (schematic, LVS reference): name, drain, gate, source, mult
#   g1: n1 = !(n4 & n2)            master set side
#   g2: n2 = !(n1 & RESET_B & CLK)
#   g3: n3 = !(n2 & CLK & n4)
#   g4: n4 = !(n3 & RESET_B & D)   master reset side
#   g5: qi = !(n2 & n6)            slave latch
#   g6: n6 = !(n3 & RESET_B & qi)  (QN)
#   Q  = !n6
DEVICES = [("MN1a", "g1_s1", "n4", "VGND", 1), ("MN1b", "n1", "n2", "g1_s1", 1),
           ("MP1a", "n1", "n4", "VPWR", 1), ("MP1b", "n1", "n2", "VPWR", 1),
           ("MN2a", "g2_s1", "n1", "VGND", 1), ("MN2b", "g2_s2", "RESET_B", "g2_s1", 1),
           ("MN2c", "n2", "CLK", "g2_s2", 1),
           ("MP2a", "n2", "n1", "VPWR", 1), ("MP2b", "n2", "RESET_B", "VPWR", 1), ("MP2c", "n2", "CLK", "VPWR", 1),
           ("MN3a", "g3_s1", "n2", "VGND", 1), ("MN3b", "g3_s2", "CLK", "g3_s1", 1),
           ("MN3c", "n3", "n4", "g3_s2", 1),
           ("MP3a", "n3", "n2", "VPWR", 1), ("MP3b", "n3", "CLK", "VPWR", 1), ("MP3c", "n3", "n4", "VPWR", 1),
           ("MN4a", "g4_s1", "n3", "VGND", 1), ("MN4b", "g4_s2", "RESET_B", "g4_s1", 1),
           ("MN4c", "n4", "D", "g4_s2", 1),
           ("MP4a", "n4", "n3", "VPWR", 1), ("MP4b", "n4", "RESET_B", "VPWR", 1), ("MP4c", "n4", "D", "VPWR", 1),
           ("MN5a", "g5_s1", "n2", "VGND", 1), ("MN5b", "qi", "n6", "g5_s1", 1),
           ("MP5a", "qi", "n2", "VPWR", 1), ("MP5b", "qi", "n6", "VPWR", 1),
           ("MN6a", "g6_s1", "n3", "VGND", 1), ("MN6b", "g6_s2", "RESET_B", "g6_s1", 1),
           ("MN6c", "n6", "qi", "g6_s2", 1),
           ("MP6a", "n6", "qi", "VPWR", 1), ("MP6b", "n6", "RESET_B", "VPWR", 1), ("MP6c", "n6", "n3", "VPWR", 1),
           ("MN7", "Q", "n6", "VGND", 1), ("MP7", "Q", "n6", "VPWR", 1)]
# layout: gates in signal order, each output stripe facing the gates it feeds
SEGMENTS = [nand(["n4", "n2"], "n1", "g1"),
            nand(["n1", "RESET_B", "CLK"], "n2", "g2"),
            nand(["n2", "CLK", "n4"], "n3", "g3"),
            nand(["n3", "RESET_B", "D"], "n4", "g4", output_right=False),
            nand(["n3", "RESET_B", "qi"], "n6", "g6"),
            nand(["n2", "n6"], "qi", "g5", output_right=False),
            inverter("n6", "Q")]


def generate(row):
    return gate_cell(row, CELL["name"], NCH, PCH, SEGMENTS, ["CLK", "D", "RESET_B", "Q"])
