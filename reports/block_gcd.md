# Routed block: gcd

Written by `make block` (checks/block.py) from the OpenROAD-flow-scripts run on our platform `platform/drvhv` (build/block/gcd/, not committed).

Every figure below is from the run at commit ae11ea1 with uncommitted changes (a later run that gives the same figures leaves this file as it is). Timing: each row names its Liberty corner and the RC corner of the OpenRCX rules its SPEF was extracted with.

Area: cell area 13571 µm², 51 % utilisation of the core.

| check | result |
|---|---|
| DRC magic | 0 |
| DRC mr | 0 |
| DRC lydrc | 0 |
| latch-up: diffusions farther than 12 µm from a tap of their kind (worst n-diff 11.21 µm, p-diff 11.36 µm; longest run between taps 21.60 µm) | 0 |
| antennas: OpenROAD check_antennas net violations / our KLayout check (every step li1..met5, 6356 gates) | 0 / 0 |
| LVS (netgen, Magic extraction vs OpenROAD netlist with power, hierarchical: 1 submodule(s) given supply ports) | match |
| margin checker (a) / (b) | 0 / 0 |
| gate-level simulation (iverilog, routed netlist) | pass (24 checks) |
| OpenSTA setup, tt_025C_3v30 Liberty, nom RC (rules.openrcx.sky130A.nom.calibre): period 20 ns, worst setup slack 12.304 ns with parasitics, 12.685 ns with ideal wires | fmax 129.9 MHz with parasitics, 136.7 MHz without |
| OpenSTA setup, ss_100C_3v30 Liberty, max RC (rules.openrcx.sky130A.max.calibre): period 20 ns, worst setup slack 10.808 ns with parasitics, 11.323 ns with ideal wires | fmax 108.8 MHz with parasitics, 115.2 MHz without |
| OpenSTA hold, tt_025C_3v30 Liberty, nom RC (rules.openrcx.sky130A.nom.calibre): worst hold slack with parasitics | 1.057 ns |
| OpenSTA hold, ff_n40C_3v30 Liberty, min RC (rules.openrcx.sky130A.min.calibre): worst hold slack with parasitics | 0.835 ns |
| decaps in the routed rows (drvhv_decap_4 129, drvhv_decap_8 127; the platform's filler, largest first, put 256 of them where they fit) | 256 |

## Cell usage

| cell | instances |
|---|---|
| drvhv_a21o_1 | 6 |
| drvhv_and2_1 | 2 |
| drvhv_aoi21_1 | 27 |
| drvhv_buf_2 | 56 |
| drvhv_buf_4 | 1 |
| drvhv_clkbuf_2 | 2 |
| drvhv_clkbuf_8 | 5 |
| drvhv_decap_4 | 129 |
| drvhv_decap_8 | 127 |
| drvhv_dfxtp_1 | 35 |
| drvhv_fa_1 | 9 |
| drvhv_fill_1 | 190 |
| drvhv_fill_2 | 151 |
| drvhv_fill_4 | 227 |
| drvhv_ha_1 | 14 |
| drvhv_inv_1 | 5 |
| drvhv_mux2_1 | 1 |
| drvhv_mux2i_1 | 32 |
| drvhv_nand2_1 | 40 |
| drvhv_nand3_1 | 5 |
| drvhv_nor2_1 | 26 |
| drvhv_nor2_2 | 1 |
| drvhv_nor3_1 | 3 |
| drvhv_oai21_1 | 40 |
| drvhv_or2_1 | 2 |
| drvhv_tap | 257 |
| drvhv_tiehi | 2 |
| drvhv_xor2_1 | 23 |
