# Unmet figures

Every target figure the project has set and not yet met, with its measured value. Written by
`python -m driverows.unmet` from `reports/unmet.yaml` (edit the YAML, never this file); printed
at the end of every `make test`. `make release` refuses to tag while a row is listed. A target
not met goes here, not into a skipped or loosened test.

78 unmet figures.

| figure | target | measured | where measured | issue |
|---|---|---|---|---|
| make test on a clean clone, 8 cores, warm cache | <= 8 min | 20 m 48 s at be79964 (2926 passed; empty HOME, warm cache); 20 m 07 s at ae11ea1 (2664 passed; empty HOME, warm cache); 19 m 15 s at 9695874 (2469 passed; empty HOME, warm cache; the Liberty audit stage 550 s, the characterisation's cache replay 388 s, LVS 371 s, function 380 s beside the others); 37 m 31 s at ad6dc16 (1401 passed; empty HOME, warm cache): the Liberty audit stage (954 s, simulated afresh every run) and the per-state characterisation's larger cache replay (573 s) beside the others; 17 m 46 s at bbfaddb (1218 passed; empty HOME, cache of the cold run): the stages side by side took 436 s until the last finished (function 376 s, characterisation from the cache 378 s, DRC 364 s, LVS 361 s, counter8 sign-off 277 s, gcd flow 184 s + sign-off 203 s), then the tests one after another (gcd tests 163 s, Liberty 71 s, cells 54 s, check inputs 50 s); 17 m 37 s at 7b68abf | reports/ci-times.md (make ci-times after .ci/run) | #14 |
| make test on a clean clone, cold cache, 8 cores / 2 cores | <= 12 min / <= 25 min | 8 cores: 28 m 38 s at 65cad39 (1218 passed, empty HOME; characterisation 1009 s for 3170 benches, the longest stage; 35 m 32 s at 7af35fd); 2 cores: 87 m 31 s at bbfaddb | reports/ci-times.md (make ci-times after .ci/run with DRIVEROWS_CACHE empty) | #14 |
| internal energy per cycle, geomean ours / hvl | <= 1.25x | 1.323x at 5357e89 (rise + fall energy at 0.2 ns / 10 fF; dfrtp_1 2.81x, dlxtp_1 2.53x, mux2_1 1.43x (ours the mean over S's two states, hvl's fixture its first state only), oai21_1 1.38x: the two-cut rule makes 0.69 um the narrowest device, hvl's clocked devices are narrower); 1.321x at 08d0b35 | reports/kit_compare.md (make compare; tt Liberty vs sky130_fd_sc_hvl figures in tests/fixtures/hvl_figures.yaml) | #15 |
| drvhv_dfrtp_1 setup + hold, ours / hvl | <= 1.2x | 1.68x (0.250 vs 0.149 ns at 0.4 ns / 0.4 ns: setup 0.328, hold -0.078) | reports/kit_compare.md (make compare; tt Liberty vs sky130_fd_sc_hvl figures in tests/fixtures/hvl_figures.yaml) | #15 |
| latch clock-pin (GATE) capacitance, ours / hvl | <= 1.5x | dlxtp_1 GATE 1.55x (3.79 vs 2.44 fF; dfrtp_1 CLK 1.45x is met) | reports/kit_compare.md (make compare; tt Liberty vs sky130_fd_sc_hvl figures in tests/fixtures/hvl_figures.yaml) | #15 |
| drvhv_lsup_1 / drvhv_lsup_4 switching threshold of A at VPWR 5 V (Monte Carlo, mean +- 3 sigma) | inside 35-65 % of LVPWR (0.63-1.17 V at 1.8 V), the window every logic cell's threshold row holds | 1.148-1.264 V (64-70 %; mean 1.206 V, 67 %); at VPWR 3.3 V 1.081 V (60 %) is inside. At 5 V the cross-coupled pfets are stronger, so A must reach higher before the latch flips. Tried: MN1 (gate A) at five fingers instead of three gives 1.092 V (61 %, mean + 3 sigma 63 %), but the faster n1 fall breaks the 1.5x edge-ratio spec (1.76x, lsup_4 1.96x; rebalanced with a weaker output pfet and, for _4, two small buffer stages: 1.28-1.42x) and the sharper n1 edges push device terminals to 5.55-5.58 V at VPWR 5 V, over the 5.5 V rating (checks.oxide); reverted. Needs a design whose pull-down does not overdrive n1 (a two-step pull-down or a clamp) | make mc -> reports/mc.md (spec rows mc_vth_5v0 in design/DRVHV_SKY130A/drvhv_lsup_*.yaml) | #19 |
| make test on a clean clone, cold cache, empty HOME, 2 cores, inside CI's 120 min stop | well under 120 min (CI stops at 120 min and a later machine may have 2 cores) | 142 m 05 s at 5357e89 (1284 passed, tree clean; taskset -c 6,7, empty HOME and cache; warm CI runs and the 2-CPU characterisation benchmark on the other cores): past the 120 min stop. The characterisation stage took 7307 s: issue 27 took the CI corners from 3170 to 4258 benches (every non-unate state, every data pattern, clock-pin energy, tie limits) and the 2-CPU tt benchmark from 21.2 to 45.2 min; 87 m 31 s at bbfaddb before it. Needs cheaper arc benches (each point simulates 41 ns at a 20 ps step) or less tool work in CI's other stages | HOME=$(mktemp -d) taskset -c 6,7 .ci/run on a clean clone with DRIVEROWS_CACHE empty -> reports/ci-times.md | #27 |
| make test on a clean clone, cold cache, empty HOME, 2 cores | <= 45 min (issue 26; CI stops at 120 min) | 142 m 05 s at 5357e89 (the row above); 87 m 31 s at bbfaddb (1218 passed, tree clean; taskset -c 6,7, empty HOME and cache; 137 m 47 s at 3211bb3 with 51 errors): the characterisation of the four CI corners is most of it (bench/char_bench.py: tt 21.2 min, ss 22.7 min cold on 2 CPUs) | reports/ci-times.md (HOME=$(mktemp -d) taskset -c 6,7 .ci/run with DRIVEROWS_CACHE empty, then make ci-times) | #26 |
| make test on a clean clone, cold cache, empty HOME, 8 cores | <= 12 min | 28 m 38 s at 65cad39 (1218 passed; the tree check then failed on a stale reports/block.md, fixed in bbfaddb): characterisation of the four CI corners 1009 s (3170 benches, one process per constraint search), function 413 s, LVS 400 s, DRC 349 s, counter8 sign-off 346 s and gcd sign-off 280 s side by side; 54 m 03 s at 3211bb3 | reports/ci-times.md (.ci/run with HOME and DRIVEROWS_CACHE empty, then make ci-times) | #26 |
| make test on a clean clone, warm cache, 8 cores (issue 26 target) | <= 6 min | 20 m 48 s at be79964 (2926 passed); 20 m 07 s at ae11ea1 (2664 passed); 19 m 15 s at 9695874 (2469 passed; the Liberty audit stage 550 s); 37 m 31 s at ad6dc16 (1401 passed; the Liberty audit stage 954 s); 17 m 46 s at bbfaddb (1218 passed): 436 s until the last of the side-by-side stages finished, then 550 s of tests one after another (reports/ci-times.md) | reports/ci-times.md (make ci-times after .ci/run) | #26 |
| whole-library characterisation of one corner, cold (bench/char_bench.py), 2 CPUs / 8 CPUs | tt <= 6 min on 2 CPUs / <= 2 min on 8 CPUs (issue 14; the report states them) | 2 CPUs: tt 45.2 min (2712 s, 2093 benches, Liberty equal to lib/) at 5357e89 with the issue-27 benches (every non-unate state, every data pattern, clock-pin energy, tie limits: 1549 -> 2093 per corner); cores 0-1 while a cold 2-core CI and a warm 6/4-core CI used the others; ss 44.2 min (2649 s, 2093 benches, equal to lib/). Before issue 27: tt 21.2 min, ss 22.7 min at cc0fe21 (1549 benches). 8 CPUs not run this session (the 2-core cold CI held cores 6-7 until 23:03, too late for both corners); the four CI corners cold on 7 workers of this 8-core machine, shared with a helper's runs, took 24 m 14 s (3934 benches simulated, 324 cached) with the code committed as f3a58c3 | python bench/char_bench.py -> reports/char_bench.md | #26 |
| worst edge over the inverter's, every input state, of the cells with non-unate arcs | the spec's worst_delay_ratio max: mux2_1 3.2, mux2_4 4.2, mux4_1 4.3, xor2_2 3.1, xnor2_2 3.2, fa_1 4.8 (tt, 0.1 ns, 20 fF x drive) | mux2_1 3.36, mux2_4 4.66, mux4_1 5.27, xor2_2 3.56, xnor2_2 3.67, fa_1 5.12 at 3f7972c (make test on a clean clone, the committed tt Liberty; the row held 4.58, 3.48 and 3.59 for mux2_4, xor2_2 and xnor2_2 from an earlier file) (the default group now holds the slowest sensitising state; the old tables held the first, where each met its row); xor2_1 2.31, xnor2_1 2.36, mux2i_1 2.21, ha_1 2.49 still meet theirs. Needs the select / input stages resized; the rows are not loosened | tests/test_08_logic_cells.py (tt Liberty from make test) | #15 |
| the routed block's LVS (netgen over the whole block) ending in exit 2 when netgen cannot run, tested | 1 test with a stand-in netgen (exits non-zero, writes nothing) on the block sign-off's LVS | not tested: checks.block reads netgen's exit code and its report (tools.expect), but reaching that step needs a routed block (the flow's 6_final.gds) and xschem netlists of all 77 cells, which no light test has; the cell LVS's stand-in cases cover the same reader | tests/test_05e_checks_that_cannot_run.py | #30 |
| narrow two-cut channel primitives (channel under 0.69 um, every contacted S/D stripe with 2 cuts) | built, DRC-clean with margin in 3 decks, measured | not built at 3211bb3: our narrowest device 0.69 um; hvl uses 0.42 um for 23 of dfrtp_1's 32 devices (issue 32) | driverows primitives, docs/primitives.md, reports/margin.md | #32 |
| flops, latches and scan flops re-sized (narrow transmission gates and keepers, no wide clocked device, shared master-output drains) | dfrtp_1 no larger than dfrtp_4 (43 vs 40 sites today) | not built at 3211bb3: dfrtp_1 43 sites vs dfrtp_4 40; total W 31.4 vs hvl 17.7 um; a 1.77 um clocked pfet; 5.22 um2 of diffusion on the master output (issue 32) | design/DRVHV_SKY130A/, driverows/gates.py, reports/cells.md | #32 |
| re-sized sequential cells regenerated and clean in every check, make compare re-run | DRC 0 in 3 decks between taps and in the abutment array, LVS match, margin lists 0, function tt/ss, characterised, routed blocks clean | not built at 3211bb3 (the re-sized cells do not exist yet) | reports/drc.md, reports/lvs.md, reports/margin.md, reports/block.md, reports/kit_compare.md | #32 |
| drvhv_dfrtp_1 area, ours / hvl (issue 32 target) | <= 1.5x | 1.95x (122 vs 62.5 um2; reports/kit_compare.md at 7b68abf, issue 32 at 3211bb3) | reports/kit_compare.md (make compare) | #32 |
| drvhv_dfrtp_1 internal energy with the clock-pin energy on both sides, ours / hvl | <= 1.1x | 1.54x (issue 32's bench at 3211bb3, both layouts Magic-extracted); make compare does not count clock-pin energy yet (CLK->Q arc only: 2.81x) | reports/kit_compare.md (make compare, once it books clock-pin energy) | #32 |
| drvhv_dfrtp_1 setup + hold, ours / hvl (issue 32 target) | <= 1.2x | 1.41x (issue 32's bench at 3211bb3; 1.68x from the tt Liberty, reports/kit_compare.md at 7b68abf) | reports/kit_compare.md (make compare) | #32 |
| drvhv_dfxtp_1 area, energy, setup + hold, CLK->Q, ours / hvl | area <= 1.5x, energy <= 1.1x, setup + hold <= 1.2x, CLK->Q <= 1.0x | area 1.80x (88.1 / 48.8 um2); setup + hold 1.48x (0.203 / 0.137 ns); CLK->Q 1.12x at 10 fF (0.79 / 0.705 ns); energy with clock-pin energy not measured (CLK->Q arc only: 2.80x) (reports/kit_compare.md at 7b68abf) | reports/kit_compare.md (make compare) | #32 |
| drvhv_dfstp_1 area, energy, setup + hold, CLK->Q, ours / hvl | area <= 1.5x, energy <= 1.1x, setup + hold <= 1.2x, CLK->Q <= 1.0x | area 1.78x (108 / 60.6 um2); setup + hold 1.56x (0.219 / 0.14 ns); CLK->Q 1.21x at 10 fF (0.927 / 0.763 ns), 1.06x at 50 fF; energy with clock-pin energy not measured (CLK->Q arc only: 2.91x) (reports/kit_compare.md at 7b68abf) | reports/kit_compare.md (make compare) | #32 |
| drvhv_sdfrtp_1 area, energy, setup + hold, CLK->Q, ours / hvl | area <= 1.5x, energy <= 1.1x, setup + hold <= 1.2x, CLK->Q <= 1.0x | area 1.56x (122 / 78.1 um2); setup + hold 1.55x (0.562 / 0.362 ns); CLK->Q 1.11x at 10 fF (0.805 / 0.728 ns); energy with clock-pin energy not measured (CLK->Q arc only: 2.55x) (reports/kit_compare.md at 7b68abf) | reports/kit_compare.md (make compare) | #32 |
| drvhv_dlxtp_1 GATE capacitance, ours / hvl (issue 32 target) | <= 1.2x | 1.31x (issue 32's bench at 3211bb3; 1.55x from the tt Liberty, 3.79 vs 2.44 fF, reports/kit_compare.md at 7b68abf) | reports/kit_compare.md (make compare) | #32 |
| static gates with the output on shared diffusion, latest input at the output side, series devices sized to need | every static gate (the energy geomean target, <= 1.05x, is its own row below) | not built at 3211bb3: nand2_1 energy 1.56x, Y on 1.29 um2 of unshared diffusion vs hvl's 0.63 um2; series nfets of nand3, aoi21, oai21, a22oi, o22ai 1.05 vs 0.75 um; xor2/xnor2 0.16 pJ in every state (hvl 0.08 / 0.15) (issue 33) | design/DRVHV_SKY130A/, driverows/gates.py, reports/kit_compare.md | #33 |
| drvhv_clkbuf_1 / _2 / _4 area, ours / hvl's buf of the same drive | <= 2.0x each, with the 5 % rise/fall balance kept | 2.33x / 2.08x / 2.04x at 3211bb3 (issue 33) | reports/kit_compare.md (make compare) | #33 |
| drvhv_diode_2 junction area and size | junction area >= hvl's in fewer than 5 sites (hvl: 2 sites) | area 3.64x hvl's (5 sites vs 2) with a smaller junction, 4.41 vs 6.07 in Magic units, at 3211bb3 (issue 33) | design/DRVHV_SKY130A/drvhv_diode_2.yaml, reports/kit_compare.md | #33 |
| drvhv_decap_4 / _8 gate capacitance per um2 | >= hvl's gate capacitance per um2 (AC test we run), tied safely; area <= 2.0x | area 3.27x / 2.91x; 0.11 / 0.19 um2 of gate per um2 of cell vs hvl's 0.22, so 0.5x / 0.83x its capacitance per area, at 3211bb3 (issue 33) | checks/static.py AC test (tests/test_08_logic_cells.py), reports/kit_compare.md | #33 |
| issue 33's re-designed cells regenerated and clean in every check, make compare and datasheets re-run | DRC 0 in 3 decks, LVS match, margin lists 0, function tt/ss, characterised, routed blocks clean | not built at 3211bb3 (the re-designed cells do not exist yet) | reports/drc.md, reports/lvs.md, reports/margin.md, reports/kit_compare.md, datasheets | #33 |
| area, geomean ours / hvl over every cell with a counterpart | <= 1.40x | 1.60x over 47 cells at 3211bb3 (issue 33); make compare at 7b68abf: 1.560 over 17 cells, 1.719 over 15 | reports/kit_compare.md (make compare) | #33 |
| largest cell area ratio, ours / hvl (issue 33 target) | no cell above 2.0x | 6 cells above at 3211bb3: clkbuf_1 2.33x, clkbuf_2 2.08x, clkbuf_4 2.04x, diode_2 3.64x, decap_4 3.27x, decap_8 2.91x (issue 33) | reports/kit_compare.md (make compare) | #33 |
| internal energy, geomean ours / hvl over every cell with a counterpart | <= 1.05x | 1.31x over 47 cells at 3211bb3 (issue 33); make compare at 7b68abf: 1.321 over 17 cells, 1.642 over 15 | reports/kit_compare.md (make compare) | #33 |
| drvhv_dlclkp_1 (integrated clock gate) with every view | built; DRC 0 in 3 decks and the abutment array, LVS match, margin lists 0, Liberty tt/ss in CI and ff/5 V by make, Monte Carlo rows, hvl figures in the fixture | not built (0 of 2 clock-gate cells) at 3211bb3 | design/DRVHV_SKY130A/, reports/cells.md | #34 |
| drvhv_sdlclkp_1 (integrated clock gate with scan enable, GATE or SCE) with every view | built; DRC 0 in 3 decks and the abutment array, LVS match, margin lists 0, Liberty tt/ss in CI and ff/5 V by make, Monte Carlo rows, hvl figures in the fixture | not built (0 of 2 clock-gate cells) at 3211bb3 | design/DRVHV_SKY130A/, reports/cells.md | #34 |
| clock-gating Liberty (clock_gating_integrated_cell, clock_gate_*_pin, clock-gating setup/hold, CLK->GCLK, clock energy) | OpenSTA, Yosys and OpenROAD read both cells with 0 warnings | not built at 3211bb3 (no clock-gate cell) | lib/*.lib; tests/test_07_liberty.py | #34 |
| clock gates glitch-free after extraction (GATE toggled while CLK is high) | 0 pulses on GCLK at tt and ss, cycle-by-cycle gating; 1 damaged copy (latch on the wrong phase) fails | not built at 3211bb3 (no clock-gate cell) | checks/function.py; tests/ | #34 |
| a routed block gating a clock through our clock gate, checked by OpenSTA | 1 gated clock in a routed block; OpenSTA reports its clock-gating check; DRC 0, LVS match, taps and antennas clean, GLS passes | not built at 3211bb3 (no clock-gate cell; no clock-gating map or step in platform/drvhv) | platform/drvhv, block/counter8 or a small design -> reports/block.md | #34 |
| isolating up-shifter (drvhv_lsupiso_1) holding X with LVPWR at 0 V | X at its stated level and leakage-only current with LVPWR 0 V and the enable set (DC sweep 0 -> 1.8 V, transient power-down); Liberty level-shifter and isolation attributes; 1 damaged copy (enable ignored) fails | not built (0 of 4 power-domain cells) at 3211bb3; drvhv_lsup's output floats when LVPWR powers down (issue 35) | design/DRVHV_SKY130A/, reports/cells.md | #35 |
| shifters between two high-voltage supplies, 5 V to 3.3 V and 3.3 V to 5 V | oxide check clean at 5.5 V at every corner, both edges within 1.5x, split-supply Liberty per supply pair, a second HV rail in our row | not built (0 of 4 power-domain cells) at 3211bb3; no cell for a 5 V block talking to 3.3 V logic (issue 35) | design/DRVHV_SKY130A/, reports/oxide.md, README | #35 |
| drvhv_sync2_1 metastability time constant tau and window T0 | 2-flop cell; tau, T0 and MTBF at stated clock and data rates from simulation at tt and ss; Liberty as a flop | not measured yet: the cell does not exist at 3211bb3 (0 of 4 power-domain cells) | design/DRVHV_SKY130A/, datasheet | #35 |
| power-domain cells clean in every check and used in routed blocks | DRC 0 in 3 decks and the abutment array, LVS match, margin 0, function tt/ss and power-down, Liberty tt/ss in CI, ff/5 V by make, MC rows; counter8's crossing isolated; a 5 V / 3.3 V block signed off | not built (0 of 4 power-domain cells) at 3211bb3 | reports/drc.md, reports/lvs.md, reports/block.md | #35 |
| dfsbp_1 counterpart (asynchronous set, Q and Q_N) with every view | built and clean in every check (1 of the 9 cells of issue 36) | not built (0 of 9 sequential cells) at 3211bb3 | design/DRVHV_SKY130A/, reports/cells.md | #36 |
| dfxbp_1 counterpart (no reset, Q and Q_N) with every view | built and clean in every check (1 of the 9 cells of issue 36) | not built (0 of 9 sequential cells) at 3211bb3 | design/DRVHV_SKY130A/, reports/cells.md | #36 |
| dlrtp_1 counterpart (latch with reset) with every view | built and clean in every check (1 of the 9 cells of issue 36) | not built (0 of 9 sequential cells) at 3211bb3 | design/DRVHV_SKY130A/, reports/cells.md | #36 |
| sdfxtp_1 counterpart (scan flop, no reset) with every view | built and clean in every check, test_cell group (1 of the 9 cells of issue 36) | not built (0 of 9 sequential cells) at 3211bb3 | design/DRVHV_SKY130A/, reports/cells.md | #36 |
| sdfstp_1 counterpart (scan flop with set) with every view | built and clean in every check, test_cell group (1 of the 9 cells of issue 36) | not built (0 of 9 sequential cells) at 3211bb3 | design/DRVHV_SKY130A/, reports/cells.md | #36 |
| sdfrbp_1 counterpart (scan flop with reset, Q and Q_N) with every view | built and clean in every check, test_cell group (1 of the 9 cells of issue 36) | not built (0 of 9 sequential cells) at 3211bb3 | design/DRVHV_SKY130A/, reports/cells.md | #36 |
| sdfsbp_1 counterpart (scan flop with set, Q and Q_N) with every view | built and clean in every check, test_cell group (1 of the 9 cells of issue 36) | not built (0 of 9 sequential cells) at 3211bb3 | design/DRVHV_SKY130A/, reports/cells.md | #36 |
| sdfxbp_1 counterpart (scan flop, no reset, Q and Q_N) with every view | built and clean in every check, test_cell group (1 of the 9 cells of issue 36) | not built (0 of 9 sequential cells) at 3211bb3 | design/DRVHV_SKY130A/, reports/cells.md | #36 |
| sdlxtp_1 counterpart (scan latch) with every view | built and clean in every check, test_cell group (1 of the 9 cells of issue 36) | not built (0 of 9 sequential cells) at 3211bb3 | design/DRVHV_SKY130A/, reports/cells.md | #36 |
| Yosys dfflibmap picks the right cell for every flop kind | a test design with every flop kind (with and without reset and set, Q_N used) maps each to its cell, 0 fall-backs | not built at 3211bb3 (no Q_N set or no-reset scan cells to map to; a set flop with Q_N takes 2-3 of our cells) | tests/test_10c_synthesis_maps.py | #36 |
| hvl figures for issue 36's nine cells in the kit-comparison fixture | 9 of 9 in tests/fixtures/hvl_figures.yaml with repository, commit and file; comparison regenerated | 0 of 9 at 3211bb3 | tests/fixtures/hvl_figures.yaml -> reports/kit_compare.md | #36 |
| einvn_1 counterpart (tri-state inverter enabled low) with every view | built and clean in every check (1 of the 7 cells of issue 37) | not built (0 of 7 cells) at 3211bb3 | design/DRVHV_SKY130A/, reports/cells.md | #37 |
| a22o_1 counterpart with every view | built and clean in every check (1 of the 7 cells of issue 37) | not built (0 of 7 cells) at 3211bb3 | design/DRVHV_SKY130A/, reports/cells.md | #37 |
| o22a_1 counterpart with every view | built and clean in every check (1 of the 7 cells of issue 37) | not built (0 of 7 cells) at 3211bb3 | design/DRVHV_SKY130A/, reports/cells.md | #37 |
| simple down-shifter (hvl lsbufhv2lv_simple counterpart) with every view | built and clean in every check (1 of the 7 cells of issue 37) | not built (0 of 7 cells) at 3211bb3 | design/DRVHV_SKY130A/, reports/cells.md | #37 |
| buf_1 drive with every view | built and clean in every check (1 of the 7 cells of issue 37) | not built (0 of 7 cells) at 3211bb3; buffers start at buf_2 | design/DRVHV_SKY130A/, reports/cells.md | #37 |
| buf_32 drive with every view, driving a real high-fanout net in a routed block | built and clean in every check (1 of the 7 cells of issue 37) | not built (0 of 7 cells) at 3211bb3; the strongest buffer is buf_16 | design/DRVHV_SKY130A/, reports/cells.md, reports/block.md | #37 |
| fill_8 with every view | built and clean in every check (1 of the 7 cells of issue 37) | not built (0 of 7 cells) at 3211bb3; fills are fill_1, fill_2, fill_4 | design/DRVHV_SKY130A/, reports/cells.md | #37 |
| test comparing our families with a committed list of hvl's family names | each of hvl's 56 families has a counterpart or a row here | not built at 3211bb3 (no committed list of hvl family names) | tests/, tests/fixtures/ | #37 |
| hvl figures for issue 37's new cells in the kit-comparison fixture | 7 of 7 in tests/fixtures/hvl_figures.yaml; comparison regenerated | 0 of 7 at 3211bb3 | tests/fixtures/hvl_figures.yaml -> reports/kit_compare.md | #37 |
| corner Liberty files ss_100C_3v00, ss_n40C_3v00, ff_n40C_3v60, ff_100C_3v60, ss_100C_4v50, ss_n40C_4v50, ff_n40C_5v50 | 7 of 7 by make corners, each libcheck 0 problems, extracted function check, oxide check at 3.6 V and 5.5 V, a sampled independent Liberty check | 0 of 7 at 3211bb3 (corners tt_025C, ss_100C, ff_n40C at 3.30 / 5.00 V only) | make corners -> lib/ | #38 |
| level shifters' split-supply files with LVPWR at 1.62 and 1.98 V for the new corners | 1 file per new corner and LVPWR edge, libcheck 0 problems | not built at 3211bb3 (lv1v62 only for ss_100C_3v30 and ss_100C_5v00; no lv1v98 file) | make corners -> lib/ | #38 |
| slowest corner per cell kind measured (temperature inversion at 3.0 V); block sign-off at the slowest for setup, fastest for hold | 1 measured answer per cell kind in README with its run; counter8 setup signed off at the slowest corner, hold at the fastest | not measured yet at 3211bb3: our ss is not slower than tt everywhere (inv_1 cell_rise ss/tt 0.86 at 3.2 ns slew and 2 fF, up to 1.20 elsewhere; an outside design's fmax ss/tt 0.90) (issue 38) | README; checks/block.py -> reports/block.md | #38 |
| datasheets and docs/library.md with the new corners; supply-named Monte Carlo and spec rows at the range edges | 7 new corners shown; every supply-named row holds at its range edges or is a row here | not built at 3211bb3 (the corners do not exist) | docs/library.md, datasheets, reports/mc.md | #38 |
| run time of the seven new corners | recorded as a benchmark figure (CI keeps tt and ss at 3.3 V; the 7 corners behind make) | not measured yet: the corners do not exist at 3211bb3 | reports/ci-times.md | #38 |
| CDL per cell and lib/drvhv.cdl, a block's LVS from them without xschem | 1 committed .cdl per cell in the one pin order, equal to a fresh export; block LVS from the CDL matches | not built at 3211bb3: no CDL or SPICE netlist per cell shipped; block LVS re-exports from xschem inside the flow (issue 39) | design/DRVHV_SKY130A/*.cdl, lib/drvhv.cdl; tests/ | #39 |
| liberty audit: drvhv__tt_025C_3v30.lib drvhv_dfrtp_1 fall_power RESET_B->Q clear [6][6] | within 10 % + 1 fJ of the audit's own simulation (checks/libaudit/tolerances.yaml) | file 0.955 pJ, audit 0.794 pJ. The characterisation's clear bench captures Q = 1 at 4 ns and opens the RESET_B energy window at 7 ns; at 0.16 pF Q is still ~0.3 V below VPWR at 7 ns, so the window holds ~0.16 pJ of the capture's own charging (every slew row jumps by ~0.16 pJ between the last two loads). The audit's bench with that timeline gives the file's value; capturing earlier gives its own. Needs the clear bench (sequential.flop_benches, and its Q_N and preset variants) to capture earlier or to check that Q and the supply have settled when the window opens, then the files regenerated | python -m checks.libaudit lib/drvhv__tt_025C_3v30.lib (tests/test_07d_liberty_audit.py, make liberty-audit -> reports/liberty_audit.md) | #28 |
| liberty audit: drvhv__ss_100C_3v30.lib drvhv_dfrtp_1 fall_power RESET_B->Q clear [6][6] | within 10 % + 1 fJ of the audit's own simulation (checks/libaudit/tolerances.yaml) | file 1.09 pJ, audit 0.751 pJ. The characterisation's clear bench captures Q = 1 at 4 ns and opens the RESET_B energy window at 7 ns; at 0.16 pF Q is still ~0.3 V below VPWR at 7 ns, so the window holds ~0.16 pJ of the capture's own charging (every slew row jumps by ~0.16 pJ between the last two loads). The audit's bench with that timeline gives the file's value; capturing earlier gives its own. Needs the clear bench (sequential.flop_benches, and its Q_N and preset variants) to capture earlier or to check that Q and the supply have settled when the window opens, then the files regenerated | python -m checks.libaudit lib/drvhv__ss_100C_3v30.lib (tests/test_07d_liberty_audit.py, make liberty-audit -> reports/liberty_audit.md) | #28 |
| liberty audit: drvhv__tt_025C_3v30.lib drvhv_sdfrtp_1 fall_power RESET_B->Q clear [6][6] | within 10 % + 1 fJ of the audit's own simulation (checks/libaudit/tolerances.yaml) | file 0.821 pJ, audit 0.658 pJ. The characterisation's clear bench captures Q = 1 at 4 ns and opens the RESET_B energy window at 7 ns; at 0.16 pF Q is still ~0.3 V below VPWR at 7 ns, so the window holds ~0.16 pJ of the capture's own charging (every slew row jumps by ~0.16 pJ between the last two loads). The audit's bench with that timeline gives the file's value; capturing earlier gives its own. Needs the clear bench (sequential.flop_benches, and its Q_N and preset variants) to capture earlier or to check that Q and the supply have settled when the window opens, then the files regenerated | python -m checks.libaudit lib/drvhv__tt_025C_3v30.lib (tests/test_07d_liberty_audit.py, make liberty-audit -> reports/liberty_audit.md) | #28 |
| liberty audit: drvhv__ss_100C_3v30.lib drvhv_sdfrtp_1 fall_power RESET_B->Q clear [6][6] | within 10 % + 1 fJ of the audit's own simulation (checks/libaudit/tolerances.yaml) | file 0.9546 pJ, audit 0.614 pJ. The characterisation's clear bench captures Q = 1 at 4 ns and opens the RESET_B energy window at 7 ns; at 0.16 pF Q is still ~0.3 V below VPWR at 7 ns, so the window holds ~0.16 pJ of the capture's own charging (every slew row jumps by ~0.16 pJ between the last two loads). The audit's bench with that timeline gives the file's value; capturing earlier gives its own. Needs the clear bench (sequential.flop_benches, and its Q_N and preset variants) to capture earlier or to check that Q and the supply have settled when the window opens, then the files regenerated | python -m checks.libaudit lib/drvhv__ss_100C_3v30.lib (tests/test_07d_liberty_audit.py, make liberty-audit -> reports/liberty_audit.md) | #28 |
| liberty audit: drvhv__ff_n40C_3v30.lib drvhv_dfrtp_1 fall_transition RESET_B->Q clear [0][0] | within 10 % of the audit's own simulation (transition tolerance, checks/libaudit/tolerances.yaml) | file 0.04272 ns, audit 0.03859 ns (10.7 % high): the characterisation's 20 ps time step on output edges of 30-45 ps: its [0][0] transitions come out 10-16 % above the audit's (2-4 ps steps; at tt/ss 3.3 V the same gap is 3-7 %, inside the 10 % tolerance). Needs a finer step (or ngspice's step tied to the input ramp) in the characterisation's arc benches at the smallest input transition | make corners (python -m checks.libaudit lib/drvhv__ff_n40C_3v30.lib) -> reports/liberty_audit.md | #28 |
| liberty audit: drvhv__ff_n40C_5v00.lib drvhv_inv_1 rise_transition A->Y [0][0]; drvhv_buf_2 rise_transition A->X [0][0]; drvhv_buf_2 fall_transition A->X [0][0]; drvhv_mux2_1 rise_transition S->X [0][0]; drvhv_mux2_1 rise_transition S->X when "!A0 & A1" [0][0]; drvhv_mux2_1 rise_transition S->X when "A0 & !A1" [0][0]; drvhv_dfrtp_1 rise_transition CLK->Q rising_edge [0][0]; drvhv_dfrtp_1 fall_transition CLK->Q rising_edge [0][0]; drvhv_dfrtp_1 fall_transition RESET_B->Q clear [0][0]; drvhv_dfstp_1 rise_transition CLK->Q rising_edge [0][0]; drvhv_dfstp_1 rise_transition SET_B->Q preset [0][0]; drvhv_sdfrtp_1 rise_transition CLK->Q rising_edge [0][0]; drvhv_sdfrtp_1 fall_transition CLK->Q rising_edge [0][0]; drvhv_schmitt_1 rise_transition A->X [0][0] | within 10 % of the audit's own simulation (transition tolerance, checks/libaudit/tolerances.yaml) | 14 transitions at [0][0] 11.9-17.0 % above the audit's (e.g. buf_2 fall 0.03757 vs 0.03247 ns, dfstp_1 CLK->Q rise 0.04112 vs 0.03515 ns): the characterisation's 20 ps time step on output edges of 30-45 ps: its [0][0] transitions come out 10-16 % above the audit's (2-4 ps steps; at tt/ss 3.3 V the same gap is 3-7 %, inside the 10 % tolerance). Needs a finer step (or ngspice's step tied to the input ramp) in the characterisation's arc benches at the smallest input transition | make corners (python -m checks.libaudit lib/drvhv__ff_n40C_5v00.lib) -> reports/liberty_audit.md | #28 |
| liberty audit: drvhv__tt_025C_5v00.lib drvhv_buf_2 fall_transition A->X [0][0]; drvhv_dfrtp_1 fall_transition CLK->Q rising_edge [0][0]; drvhv_dfrtp_1 fall_transition RESET_B->Q clear [0][0] | within 10 % of the audit's own simulation (transition tolerance, checks/libaudit/tolerances.yaml) | 3 transitions at [0][0] 10.8-13.1 % above the audit's (buf_2 fall 0.04414 vs 0.03984 ns): the characterisation's 20 ps time step on output edges of 30-45 ps: its [0][0] transitions come out 10-16 % above the audit's (2-4 ps steps; at tt/ss 3.3 V the same gap is 3-7 %, inside the 10 % tolerance). Needs a finer step (or ngspice's step tied to the input ramp) in the characterisation's arc benches at the smallest input transition | make corners (python -m checks.libaudit lib/drvhv__tt_025C_5v00.lib) -> reports/liberty_audit.md | #28 |
| liberty audit: drvhv__ss_100C_5v00.lib drvhv_dfstp_1 min_pulse_width_low CLK | within 0.020 ns of the audit's own simulation (constraint tolerance, checks/libaudit/tolerances.yaml) | file 0.1256 ns, audit 0.3693 ns. The file's value breaks the corners' trend (tt 5 V 0.3056, ff 5 V 0.255, ss 3.3 V 0.5531 ns) and lies one search step above the bottom of the characterisation's pulse search (0.12 ns), where the pulse is narrower than its own 0.167 ns edge ramps; not diagnosed further | make corners (python -m checks.libaudit lib/drvhv__ss_100C_5v00.lib) -> reports/liberty_audit.md | #28 |
| Verilog per cell with power pins behind USE_POWER_PINS and a synthesis blackbox, in iverilog and Verilator | all cells compile in 2 simulators; the routed counter8 netlist runs in both, with and without the define | not built at 3211bb3: the routed netlist needs -DUSE_POWER_PINS for the level shifters' LVPWR (19 'LVPWR is not a port' errors in an outside simulator without it; issue 39) | design/DRVHV_SKY130A/*.v; tests/ | #39 |
| make bundle (build/release/DRVHV_SKY130A-<commit>/ with gds, lef, cdl, lib, verilog, doc, platform, checksum manifest) | 1 command builds it; a test bundles 2 cells and checks the manifest; make release tags and bundles | not built at 3211bb3 (no bundle target; GDS only in build/ after make; issue 39) | Makefile, build/release/; tests/ | #39 |
| KLayout layer properties file and Magic tech pointer in the release | 1 of each in the bundle; the cells open with the kit's colours | not built at 3211bb3 (issue 39) | build/release/ bundle | #39 |
| README.md as a user's page, design notes in docs/ by topic | <= ~150 lines; design notes in docs/ by topic, citing no issue numbers | 733 lines of design history with sections titled by issue number at 3211bb3 (issue 39) | README.md, docs/ | #39 |

Test cases that measure a listed miss: each runs in every `make test` and must fail; its
failure is reported under its row, and one that passes fails the run until its row is updated.

- `test_08_logic_cells.py::test_worst_edge_within_stated_ratio_of_inverter[drvhv_mux2_1]` (worst edge over the inverter's, every input state, of the cells with non-unate arcs)
- `test_08_logic_cells.py::test_worst_edge_within_stated_ratio_of_inverter[drvhv_mux2_4]` (worst edge over the inverter's, every input state, of the cells with non-unate arcs)
- `test_08_logic_cells.py::test_worst_edge_within_stated_ratio_of_inverter[drvhv_mux4_1]` (worst edge over the inverter's, every input state, of the cells with non-unate arcs)
- `test_08_logic_cells.py::test_worst_edge_within_stated_ratio_of_inverter[drvhv_xor2_2]` (worst edge over the inverter's, every input state, of the cells with non-unate arcs)
- `test_08_logic_cells.py::test_worst_edge_within_stated_ratio_of_inverter[drvhv_xnor2_2]` (worst edge over the inverter's, every input state, of the cells with non-unate arcs)
- `test_08_logic_cells.py::test_worst_edge_within_stated_ratio_of_inverter[drvhv_fa_1]` (worst edge over the inverter's, every input state, of the cells with non-unate arcs)
