# Routed block: counter8

Written by `make block` (checks/block.py) from the OpenROAD-flow-scripts run on our platform `platform/drvhv` (build/block/counter8/, not committed).

Every figure below is from the run at commit ae11ea1 with uncommitted changes (a later run that gives the same figures leaves this file as it is). Timing: each row names its Liberty corner and the RC corner of the OpenRCX rules its SPEF was extracted with.

Area: cell area 9943 µm², 30 % utilisation of the core.

| check | result |
|---|---|
| DRC magic | 0 |
| DRC mr | 0 |
| DRC lydrc | 0 |
| latch-up: diffusions farther than 12 µm from a tap of their kind (worst n-diff 11.21 µm, p-diff 11.36 µm; longest run between taps 21.60 µm) | 0 |
| antennas: OpenROAD check_antennas net violations / our KLayout check (every step li1..met5, 8870 gates) | 0 / 0 |
| LVS (netgen, Magic extraction vs OpenROAD netlist with power, flat) | match |
| margin checker (a) / (b) | 0 / 0 |
| gate-level simulation (iverilog, routed netlist) | pass (35 checks) |
| OpenSTA setup, tt_025C_3v30 Liberty, nom RC (rules.openrcx.sky130A.nom.calibre): period 10 ns, worst setup slack 5.220 ns with parasitics, 5.546 ns with ideal wires | fmax 209.2 MHz with parasitics, 224.5 MHz without |
| OpenSTA setup, ss_100C_3v30 Liberty, max RC (rules.openrcx.sky130A.max.calibre): period 10 ns, worst setup slack 3.896 ns with parasitics, 4.338 ns with ideal wires | fmax 163.8 MHz with parasitics, 176.6 MHz without |
| OpenSTA hold, tt_025C_3v30 Liberty, nom RC (rules.openrcx.sky130A.nom.calibre): worst hold slack with parasitics | 0.379 ns |
| OpenSTA hold, ff_n40C_3v30 Liberty, min RC (rules.openrcx.sky130A.min.calibre): worst hold slack with parasitics | 0.492 ns |
| decaps in the routed rows (drvhv_decap_4 169, drvhv_decap_8 335; the platform's filler, largest first, put 502 of them where they fit) | 504 |
| second supply LVPWR (1.8 V domain): a block port, wired by the router to the level shifters' LVPWR pins; in the LVS above | 19 pins |
| scan chains (OpenROAD DFT after global placement; order from scan-in to scan-out, as the placement left them: cnt[1] -> cnt[2] -> cnt[3] -> cnt[4] -> cnt[5] -> cnt[6] -> cnt[7] -> cnt[0]) | 1 chain(s), 8 flops, 0 problems |

## Cell usage (every library cell at least once)

| cell | instances |
|---|---|
| drvhv_a21o_1 | 1 |
| drvhv_a22oi_1 | 1 |
| drvhv_and2_1 | 1 |
| drvhv_and2_2 | 1 |
| drvhv_and2_4 | 1 |
| drvhv_and3_1 | 3 |
| drvhv_aoi21_1 | 1 |
| drvhv_buf_16 | 8 |
| drvhv_buf_2 | 7 |
| drvhv_buf_4 | 1 |
| drvhv_buf_8 | 1 |
| drvhv_clkbuf_1 | 1 |
| drvhv_clkbuf_16 | 1 |
| drvhv_clkbuf_2 | 1 |
| drvhv_clkbuf_4 | 1 |
| drvhv_clkbuf_8 | 4 |
| drvhv_clkinv_1 | 1 |
| drvhv_clkinv_16 | 1 |
| drvhv_clkinv_2 | 1 |
| drvhv_clkinv_4 | 1 |
| drvhv_clkinv_8 | 1 |
| drvhv_decap_4 | 169 |
| drvhv_decap_8 | 335 |
| drvhv_dfrbp_1 | 1 |
| drvhv_dfrtp_1 | 1 |
| drvhv_dfrtp_4 | 1 |
| drvhv_dfstp_1 | 1 |
| drvhv_dfxtp_1 | 1 |
| drvhv_diode_2 | 1 |
| drvhv_dlxtn_1 | 1 |
| drvhv_dlxtp_1 | 1 |
| drvhv_dlygate4 | 1 |
| drvhv_ebufn_2 | 1 |
| drvhv_einvp_1 | 1 |
| drvhv_fa_1 | 1 |
| drvhv_fill_1 | 130 |
| drvhv_fill_2 | 85 |
| drvhv_fill_4 | 240 |
| drvhv_ha_1 | 7 |
| drvhv_inv_1 | 2 |
| drvhv_inv_16 | 1 |
| drvhv_inv_2 | 2 |
| drvhv_inv_4 | 1 |
| drvhv_inv_8 | 1 |
| drvhv_lsdn_1 | 7 |
| drvhv_lsdn_4 | 1 |
| drvhv_lsup_1 | 10 |
| drvhv_lsup_4 | 1 |
| drvhv_mux2_1 | 2 |
| drvhv_mux2_4 | 1 |
| drvhv_mux2i_1 | 7 |
| drvhv_mux4_1 | 1 |
| drvhv_nand2_1 | 8 |
| drvhv_nand2_2 | 1 |
| drvhv_nand2_4 | 1 |
| drvhv_nand2_8 | 2 |
| drvhv_nand3_1 | 2 |
| drvhv_nor2_1 | 2 |
| drvhv_nor2_2 | 1 |
| drvhv_nor2_4 | 1 |
| drvhv_nor3_1 | 1 |
| drvhv_o21a_1 | 1 |
| drvhv_o22ai_1 | 1 |
| drvhv_oai21_1 | 9 |
| drvhv_or2_1 | 1 |
| drvhv_or2_2 | 1 |
| drvhv_or2_4 | 1 |
| drvhv_or3_1 | 1 |
| drvhv_schmitt_1 | 1 |
| drvhv_sdfrtp_1 | 8 |
| drvhv_tap | 316 |
| drvhv_tiehi | 1 |
| drvhv_tielo | 1 |
| drvhv_xnor2_1 | 3 |
| drvhv_xnor2_2 | 1 |
| drvhv_xor2_1 | 4 |
| drvhv_xor2_2 | 1 |

## gcd before and after the third-release cells

ORFS's gcd on this platform at the same 20 ns clock (reports/block_gcd.md): the plain flop drvhv_dfxtp_1 in place of dfrtp_1 with a tied reset, fa_1 / ha_1 through the platform's adder map, clkbuf in the clock tree.

| | logic cells (tap, fill, decap excluded) | cell area µm² |
|---|---|---|
| before (ab5dc88) | 392 | 15177 |
| now (commit ae11ea1 with uncommitted changes) | 337 | 13571 (-10.6 %) |
