# Independent Liberty audit

Each Liberty file's entries re-simulated by checks/libaudit, which imports nothing from driverows.characterise and no deck from char/: its own Liberty reader, its own stimulus (ideal linear ramps, full ramp = transition x derate / (upper - lower slew threshold)), its own measures on the raw waveforms (delay and slew thresholds read from each file's header), the same Magic extraction (parasitic caps) done afresh by the run, and the kit's model library (combined/sky130.lib.spice, the section the file's operating_conditions names, cut by the audit's own code to the g5v0d10v5 FETs; a test holds the cut equal to the whole library).
Tolerances (stated once, in `checks/libaudit/tolerances.yaml`): delay {'rel': 0.05}, transition {'rel': 0.1}, energy {'rel': 0.1, 'abs': 0.001}, capacitance {'rel': 0.05}, leakage {'rel': 0.1, 'abs': 0.001}, constraint {'abs': 0.02}, voltage {'abs': 0.02}, limit {'rel': 0.1}. 'of its tolerance' is the largest deviation over the allowed one (1.00 = at the limit). Cells: the list in the same file.

## drvhv__ff_n40C_3v30.lib

- run: commit c267ace with uncommitted changes; command `python -m checks.libaudit lib/drvhv__tt_025C_3v30.lib lib/drvhv__ss_100C_3v30.lib lib/drvhv__tt_025C_3v30_lv1v80.lib lib/drvhv__ff_n40C_3v30.lib lib/drvhv__ff_n40C_3v30_lv1v80.lib lib/drvhv__ff_n40C_5v00.lib lib/drvhv__ff_n40C_5v00_lv1v80.lib lib/drvhv__ss_100C_3v30_lv1v62.lib lib/drvhv__ss_100C_3v30_lv1v80.lib lib/drvhv__ss_100C_5v00.lib lib/drvhv__ss_100C_5v00_lv1v62.lib lib/drvhv__tt_025C_5v00.lib lib/drvhv__tt_025C_5v00_lv1v80.lib --report reports/liberty_audit.md`; 2026-12-18
- corner read from the file: models `ff`, -40 C, VPWR 3.3 V, VGND 0 V, VPB 3.3 V, VNB 0 V
- 20 cells (drvhv_inv_1, drvhv_buf_2, drvhv_nand2_1, drvhv_nor2_1, drvhv_aoi21_1, drvhv_oai21_1, drvhv_mux2_1, drvhv_xor2_1, drvhv_fa_1, drvhv_dfrtp_1, drvhv_dfstp_1, drvhv_sdfrtp_1, drvhv_dlxtp_1, drvhv_dlxtn_1, drvhv_einvp_1, drvhv_ebufn_2, drvhv_schmitt_1, drvhv_tiehi, drvhv_tielo, drvhv_clkbuf_4), 1472 entries, 236 ngspice decks, 217 s; listed cells not in this file: 2

| entry type | judged as | compared | largest deviation | of its tolerance | at | past tolerance |
|---|---|---|---|---|---|---|
| capacitance | capacitance | 81 | 5.996e-05 pF | 0.14 | drvhv_xor2_1 B falling | 0 |
| cell_fall | delay | 174 | 0.003781 ns | 0.42 | drvhv_ebufn_2 TE_B->Z three_state_disable [0][0] | 0 |
| cell_leakage_power | leakage | 20 | 0.0007817 nW | 0.08 | drvhv_dlxtp_1 mean over input states (state written by a transient) | 0 |
| cell_rise | delay | 171 | 0.001671 ns | 0.30 | drvhv_xor2_1 B->Y when "A" [0][0] | 0 |
| clear | equal | 2 | equal | - | drvhv_sdfrtp_1 Q ("IQ") over RESET_B: IQ written to the opposite of what it forces first, CLK idle | 0 |
| data_in | equal | 2 | equal | - | drvhv_dlxtp_1 Q ("IQ") over GATE/D: the enable at each level, IQ written the other way first (a closed latch holds it) | 0 |
| fall_capacitance | capacitance | 1 | 1.349e-06 pF | 0.01 | drvhv_einvp_1 TE | 0 |
| fall_constraint | constraint | 42 | 0.005 ns | 0.25 | drvhv_dfrtp_1 D setup_rising [2][2] | 0 |
| fall_power | energy | 159 | 0.001337 pJ | 0.74 | drvhv_xor2_1 A->Y when "B" [0][0] | 0 |
| fall_transition | transition | 168 | 0.004134 ns | 1.07 | drvhv_dfrtp_1 RESET_B->Q clear [0][0] | 1 |
| function | equal | 16 | equal | - | drvhv_xor2_1 Y over A/B | 0 |
| leakage_power | leakage | 116 | 0.001801 nW | 0.20 | drvhv_dlxtp_1 when "D & !GATE" VPWR | 0 |
| max_transition | limit | 21 | 0.001239 ns | 0.00 | drvhv_tiehi HI: transition from 0 at max_capacitance 0.3987 pF | 0 |
| min_pulse_width_high | constraint | 4 | 2.776e-17 ns | 0.00 | drvhv_sdfrtp_1 CLK | 0 |
| min_pulse_width_low | constraint | 7 | 0.005 ns | 0.25 | drvhv_sdfrtp_1 CLK | 0 |
| next_state | equal | 3 | equal | - | drvhv_sdfrtp_1 Q ("IQ") over D/SCD/SCE: one rising edge of CLK, IQ written the other way first | 0 |
| preset | equal | 1 | equal | - | drvhv_dfstp_1 Q ("IQ") over SET_B: IQ written to the opposite of what it forces first, CLK idle | 0 |
| rise_capacitance | capacitance | 1 | 3.142e-06 pF | 0.01 | drvhv_einvp_1 TE | 0 |
| rise_constraint | constraint | 60 | 0.005 ns | 0.25 | drvhv_sdfrtp_1 SCD setup_rising [2][2] (worst of D=0 SCE=1, D=1 SCE=1) | 0 |
| rise_power | energy | 156 | 0.0004636 pJ | 0.38 | drvhv_fa_1 CIN->COUT [0][0] | 0 |
| rise_transition | transition | 165 | 0.004167 ns | 0.98 | drvhv_buf_2 A->X [0][0] | 0 |
| three_state | equal | 2 | equal | - | drvhv_einvp_1 Z over A/TE (Z released, D driven) | 0 |
| timing_sense | equal | 54 | equal | - | drvhv_xor2_1 B->Y when "A" | 0 |
| timing_type | equal | 39 | equal | - | drvhv_sdfrtp_1 SCE setup vs CLK | 0 |
| vih | voltage | 1 | 0.000295 V | 0.01 | drvhv_schmitt_1 A (drvhv_schmitt_1_A): X crosses half its supply as A ramps up | 0 |
| vil | voltage | 1 | 0.0004778 V | 0.02 | drvhv_schmitt_1 A (drvhv_schmitt_1_A): X crosses half its supply as A ramps down | 0 |
| when | equal | 5 | equal | - | drvhv_sdfrtp_1 CLK internal_power over D/SCD/SCE/Q | 0 |

Past tolerance: 1 (each must be a row of reports/unmet.yaml, or the run fails):

- drvhv__ff_n40C_3v30.lib drvhv_dfrtp_1 fall_transition RESET_B->Q clear [0][0]: file 0.04272 ns, simulated 0.038586 ns (allowed 0.003859)

## drvhv__ff_n40C_3v30_lv1v80.lib

- run: commit c267ace with uncommitted changes; command `python -m checks.libaudit lib/drvhv__tt_025C_3v30.lib lib/drvhv__ss_100C_3v30.lib lib/drvhv__tt_025C_3v30_lv1v80.lib lib/drvhv__ff_n40C_3v30.lib lib/drvhv__ff_n40C_3v30_lv1v80.lib lib/drvhv__ff_n40C_5v00.lib lib/drvhv__ff_n40C_5v00_lv1v80.lib lib/drvhv__ss_100C_3v30_lv1v62.lib lib/drvhv__ss_100C_3v30_lv1v80.lib lib/drvhv__ss_100C_5v00.lib lib/drvhv__ss_100C_5v00_lv1v62.lib lib/drvhv__tt_025C_5v00.lib lib/drvhv__tt_025C_5v00_lv1v80.lib --report reports/liberty_audit.md`; 2026-12-18
- corner read from the file: models `ff`, -40 C, VPWR 3.3 V, LVPWR 1.8 V, VGND 0 V, VPB 3.3 V, VNB 0 V
- 2 cells (drvhv_lsup_1, drvhv_lsdn_1), 57 entries, 10 ngspice decks, 3 s; listed cells not in this file: 20

| entry type | judged as | compared | largest deviation | of its tolerance | at | past tolerance |
|---|---|---|---|---|---|---|
| capacitance | capacitance | 3 | 1.459e-05 pF | 0.03 | drvhv_lsdn_1 A falling | 0 |
| cell_fall | delay | 6 | 0.0003412 ns | 0.09 | drvhv_lsdn_1 A->X [0][0] | 0 |
| cell_leakage_power | leakage | 2 | 2.091e-06 nW | 0.00 | drvhv_lsdn_1 mean over input states | 0 |
| cell_rise | delay | 6 | 0.001033 ns | 0.34 | drvhv_lsdn_1 A->X [0][0] | 0 |
| fall_capacitance | capacitance | 1 | 1.179e-05 pF | 0.00 | drvhv_lsup_1 A | 0 |
| fall_power | energy | 6 | 0.0005102 pJ | 0.04 | drvhv_lsdn_1 A->X [0][0] | 0 |
| fall_transition | transition | 6 | 0.001259 ns | 0.23 | drvhv_lsup_1 A->X [0][0] | 0 |
| function | equal | 2 | equal | - | drvhv_lsup_1 X over A | 0 |
| leakage_power | leakage | 8 | 4.58e-06 nW | 0.00 | drvhv_lsdn_1 when "!A" VPWR | 0 |
| max_transition | limit | 2 | 0 ns | 0.00 | drvhv_lsup_1 X: largest output transition at max_capacitance 0.16 pF (A->X; input 0.05 and 3.2 ns) = the table's largest load: 1.502 ns, at most the largest input transition 3.2 ns | 0 |
| rise_capacitance | capacitance | 1 | 3.443e-06 pF | 0.00 | drvhv_lsup_1 A | 0 |
| rise_power | energy | 6 | 0.0005471 pJ | 0.13 | drvhv_lsdn_1 A->X [0][0] | 0 |
| rise_transition | transition | 6 | 0.002045 ns | 0.34 | drvhv_lsup_1 A->X [0][0] | 0 |
| timing_sense | equal | 2 | equal | - | drvhv_lsup_1 A->X | 0 |

Past tolerance: none.

## drvhv__ff_n40C_5v00.lib

- run: commit c267ace with uncommitted changes; command `python -m checks.libaudit lib/drvhv__tt_025C_3v30.lib lib/drvhv__ss_100C_3v30.lib lib/drvhv__tt_025C_3v30_lv1v80.lib lib/drvhv__ff_n40C_3v30.lib lib/drvhv__ff_n40C_3v30_lv1v80.lib lib/drvhv__ff_n40C_5v00.lib lib/drvhv__ff_n40C_5v00_lv1v80.lib lib/drvhv__ss_100C_3v30_lv1v62.lib lib/drvhv__ss_100C_3v30_lv1v80.lib lib/drvhv__ss_100C_5v00.lib lib/drvhv__ss_100C_5v00_lv1v62.lib lib/drvhv__tt_025C_5v00.lib lib/drvhv__tt_025C_5v00_lv1v80.lib --report reports/liberty_audit.md`; 2026-12-18
- corner read from the file: models `ff`, -40 C, VPWR 5 V, VGND 0 V, VPB 5 V, VNB 0 V
- 20 cells (drvhv_inv_1, drvhv_buf_2, drvhv_nand2_1, drvhv_nor2_1, drvhv_aoi21_1, drvhv_oai21_1, drvhv_mux2_1, drvhv_xor2_1, drvhv_fa_1, drvhv_dfrtp_1, drvhv_dfstp_1, drvhv_sdfrtp_1, drvhv_dlxtp_1, drvhv_dlxtn_1, drvhv_einvp_1, drvhv_ebufn_2, drvhv_schmitt_1, drvhv_tiehi, drvhv_tielo, drvhv_clkbuf_4), 1472 entries, 236 ngspice decks, 236 s; listed cells not in this file: 2

| entry type | judged as | compared | largest deviation | of its tolerance | at | past tolerance |
|---|---|---|---|---|---|---|
| capacitance | capacitance | 81 | 7.017e-05 pF | 0.16 | drvhv_xor2_1 B falling | 0 |
| cell_fall | delay | 174 | 0.0004719 ns | 0.25 | drvhv_einvp_1 TE->Z three_state_enable [0][0] | 0 |
| cell_leakage_power | leakage | 20 | 0.0001936 nW | 0.01 | drvhv_dlxtp_1 mean over input states (state written by a transient) | 0 |
| cell_rise | delay | 171 | 0.002026 ns | 0.53 | drvhv_xor2_1 B->Y when "A" [0][0] | 0 |
| clear | equal | 2 | equal | - | drvhv_sdfrtp_1 Q ("IQ") over RESET_B: IQ written to the opposite of what it forces first, CLK idle | 0 |
| data_in | equal | 2 | equal | - | drvhv_dlxtp_1 Q ("IQ") over GATE/D: the enable at each level, IQ written the other way first (a closed latch holds it) | 0 |
| fall_capacitance | capacitance | 1 | 1.693e-06 pF | 0.01 | drvhv_einvp_1 TE | 0 |
| fall_constraint | constraint | 42 | 0.015 ns | 0.75 | drvhv_dlxtn_1 D hold_rising [2][2] | 0 |
| fall_power | energy | 159 | 0.001191 pJ | 1.00 | drvhv_aoi21_1 A1->Y [0][0] | 0 |
| fall_transition | transition | 168 | 0.005304 ns | 1.70 | drvhv_dfrtp_1 RESET_B->Q clear [0][0] | 4 |
| function | equal | 16 | equal | - | drvhv_xor2_1 Y over A/B | 0 |
| leakage_power | leakage | 116 | 0.0003908 nW | 0.02 | drvhv_dlxtp_1 when "D & !GATE" VPWR | 0 |
| max_transition | limit | 21 | 0.0009434 ns | 0.00 | drvhv_tiehi HI: transition from 0 at max_capacitance 0.5616 pF | 0 |
| min_pulse_width_high | constraint | 4 | 0.005 ns | 0.25 | drvhv_dlxtp_1 GATE | 0 |
| min_pulse_width_low | constraint | 7 | 0.005 ns | 0.25 | drvhv_dlxtn_1 GATE_N | 0 |
| next_state | equal | 3 | equal | - | drvhv_sdfrtp_1 Q ("IQ") over D/SCD/SCE: one rising edge of CLK, IQ written the other way first | 0 |
| preset | equal | 1 | equal | - | drvhv_dfstp_1 Q ("IQ") over SET_B: IQ written to the opposite of what it forces first, CLK idle | 0 |
| rise_capacitance | capacitance | 1 | 2.155e-06 pF | 0.01 | drvhv_einvp_1 TE | 0 |
| rise_constraint | constraint | 60 | 0.01 ns | 0.50 | drvhv_dlxtp_1 D hold_falling [2][2] | 0 |
| rise_power | energy | 156 | 0.004211 pJ | 0.20 | drvhv_buf_2 A->X [0][0] | 0 |
| rise_transition | transition | 165 | 0.005974 ns | 1.70 | drvhv_dfstp_1 CLK->Q rising_edge [0][0] | 10 |
| three_state | equal | 2 | equal | - | drvhv_einvp_1 Z over A/TE (Z released, D driven) | 0 |
| timing_sense | equal | 54 | equal | - | drvhv_xor2_1 B->Y when "A" | 0 |
| timing_type | equal | 39 | equal | - | drvhv_sdfrtp_1 SCE setup vs CLK | 0 |
| vih | voltage | 1 | 0.00113 V | 0.06 | drvhv_schmitt_1 A (drvhv_schmitt_1_A): X crosses half its supply as A ramps up | 0 |
| vil | voltage | 1 | 0.003157 V | 0.16 | drvhv_schmitt_1 A (drvhv_schmitt_1_A): X crosses half its supply as A ramps down | 0 |
| when | equal | 5 | equal | - | drvhv_sdfrtp_1 CLK internal_power over D/SCD/SCE/Q | 0 |

Past tolerance: 14 (each must be a row of reports/unmet.yaml, or the run fails):

- drvhv__ff_n40C_5v00.lib drvhv_inv_1 rise_transition A->Y [0][0]: file 0.03272 ns, simulated 0.029236 ns (allowed 0.002924)
- drvhv__ff_n40C_5v00.lib drvhv_buf_2 rise_transition A->X [0][0]: file 0.03685 ns, simulated 0.033008 ns (allowed 0.003301)
- drvhv__ff_n40C_5v00.lib drvhv_buf_2 fall_transition A->X [0][0]: file 0.03757 ns, simulated 0.032467 ns (allowed 0.003247)
- drvhv__ff_n40C_5v00.lib drvhv_mux2_1 rise_transition S->X [0][0]: file 0.04413 ns, simulated 0.039768 ns (allowed 0.003977)
- drvhv__ff_n40C_5v00.lib drvhv_mux2_1 rise_transition S->X when "!A0 & A1" [0][0]: file 0.04413 ns, simulated 0.039768 ns (allowed 0.003977)
- drvhv__ff_n40C_5v00.lib drvhv_mux2_1 rise_transition S->X when "A0 & !A1" [0][0]: file 0.0413 ns, simulated 0.03663 ns (allowed 0.003663)
- drvhv__ff_n40C_5v00.lib drvhv_dfrtp_1 rise_transition CLK->Q rising_edge [0][0]: file 0.04259 ns, simulated 0.037741 ns (allowed 0.003774)
- drvhv__ff_n40C_5v00.lib drvhv_dfrtp_1 fall_transition CLK->Q rising_edge [0][0]: file 0.03496 ns, simulated 0.031124 ns (allowed 0.003112)
- drvhv__ff_n40C_5v00.lib drvhv_dfrtp_1 fall_transition RESET_B->Q clear [0][0]: file 0.03648 ns, simulated 0.031176 ns (allowed 0.003118)
- drvhv__ff_n40C_5v00.lib drvhv_dfstp_1 rise_transition CLK->Q rising_edge [0][0]: file 0.04112 ns, simulated 0.035146 ns (allowed 0.003515)
- drvhv__ff_n40C_5v00.lib drvhv_dfstp_1 rise_transition SET_B->Q preset [0][0]: file 0.04477 ns, simulated 0.038874 ns (allowed 0.003887)
- drvhv__ff_n40C_5v00.lib drvhv_sdfrtp_1 rise_transition CLK->Q rising_edge [0][0]: file 0.04552 ns, simulated 0.040229 ns (allowed 0.004023)
- drvhv__ff_n40C_5v00.lib drvhv_sdfrtp_1 fall_transition CLK->Q rising_edge [0][0]: file 0.03979 ns, simulated 0.035051 ns (allowed 0.003505)
- drvhv__ff_n40C_5v00.lib drvhv_schmitt_1 rise_transition A->X [0][0]: file 0.04458 ns, simulated 0.039344 ns (allowed 0.003934)

## drvhv__ff_n40C_5v00_lv1v80.lib

- run: commit c267ace with uncommitted changes; command `python -m checks.libaudit lib/drvhv__tt_025C_3v30.lib lib/drvhv__ss_100C_3v30.lib lib/drvhv__tt_025C_3v30_lv1v80.lib lib/drvhv__ff_n40C_3v30.lib lib/drvhv__ff_n40C_3v30_lv1v80.lib lib/drvhv__ff_n40C_5v00.lib lib/drvhv__ff_n40C_5v00_lv1v80.lib lib/drvhv__ss_100C_3v30_lv1v62.lib lib/drvhv__ss_100C_3v30_lv1v80.lib lib/drvhv__ss_100C_5v00.lib lib/drvhv__ss_100C_5v00_lv1v62.lib lib/drvhv__tt_025C_5v00.lib lib/drvhv__tt_025C_5v00_lv1v80.lib --report reports/liberty_audit.md`; 2026-12-18
- corner read from the file: models `ff`, -40 C, VPWR 5 V, LVPWR 1.8 V, VGND 0 V, VPB 5 V, VNB 0 V
- 2 cells (drvhv_lsup_1, drvhv_lsdn_1), 57 entries, 10 ngspice decks, 3 s; listed cells not in this file: 20

| entry type | judged as | compared | largest deviation | of its tolerance | at | past tolerance |
|---|---|---|---|---|---|---|
| capacitance | capacitance | 3 | 7.342e-06 pF | 0.01 | drvhv_lsdn_1 A rising | 0 |
| cell_fall | delay | 6 | 0.0004413 ns | 0.18 | drvhv_lsdn_1 A->X [0][0] | 0 |
| cell_leakage_power | leakage | 2 | 4.769e-05 nW | 0.00 | drvhv_lsup_1 mean over input states | 0 |
| cell_rise | delay | 6 | 0.0002299 ns | 0.15 | drvhv_lsdn_1 A->X [0][0] | 0 |
| fall_capacitance | capacitance | 1 | 6.562e-05 pF | 0.01 | drvhv_lsup_1 A | 0 |
| fall_power | energy | 6 | 0.003403 pJ | 0.13 | drvhv_lsdn_1 A->X [0][0] | 0 |
| fall_transition | transition | 6 | 0.003145 ns | 0.66 | drvhv_lsup_1 A->X [0][0] | 0 |
| function | equal | 2 | equal | - | drvhv_lsup_1 X over A | 0 |
| leakage_power | leakage | 8 | 3.98e-05 nW | 0.00 | drvhv_lsup_1 when "!A" VPWR | 0 |
| max_transition | limit | 2 | 0 ns | 0.00 | drvhv_lsup_1 X: largest output transition at max_capacitance 0.16 pF (A->X; input 0.05 and 3.2 ns) = the table's largest load: 1.094 ns, at most the largest input transition 3.2 ns | 0 |
| rise_capacitance | capacitance | 1 | 2.152e-05 pF | 0.03 | drvhv_lsup_1 A | 0 |
| rise_power | energy | 6 | 0.0005121 pJ | 0.14 | drvhv_lsdn_1 A->X [0][0] | 0 |
| rise_transition | transition | 6 | 0.001914 ns | 0.34 | drvhv_lsup_1 A->X [0][0] | 0 |
| timing_sense | equal | 2 | equal | - | drvhv_lsup_1 A->X | 0 |

Past tolerance: none.

## drvhv__ss_100C_3v30.lib

- run: commit 366901f; command `python -m checks.libaudit lib/drvhv__tt_025C_3v30.lib lib/drvhv__ss_100C_3v30.lib lib/drvhv__tt_025C_3v30_lv1v80.lib --report reports/liberty_audit.md`; 2026-12-18
- corner read from the file: models `ss`, 100 C, VPWR 3.3 V, VGND 0 V, VPB 3.3 V, VNB 0 V
- 20 cells (drvhv_inv_1, drvhv_buf_2, drvhv_nand2_1, drvhv_nor2_1, drvhv_aoi21_1, drvhv_oai21_1, drvhv_mux2_1, drvhv_xor2_1, drvhv_fa_1, drvhv_dfrtp_1, drvhv_dfstp_1, drvhv_sdfrtp_1, drvhv_dlxtp_1, drvhv_dlxtn_1, drvhv_einvp_1, drvhv_ebufn_2, drvhv_schmitt_1, drvhv_tiehi, drvhv_tielo, drvhv_clkbuf_4), 1472 entries, 236 ngspice decks, 200 s; listed cells not in this file: 2

| entry type | judged as | compared | largest deviation | of its tolerance | at | past tolerance |
|---|---|---|---|---|---|---|
| capacitance | capacitance | 81 | 7.012e-05 pF | 0.17 | drvhv_xor2_1 B falling | 0 |
| cell_fall | delay | 174 | 0.002658 ns | 0.25 | drvhv_ebufn_2 TE_B->Z three_state_disable [0][0] | 0 |
| cell_leakage_power | leakage | 20 | 0.0003509 nW | 0.01 | drvhv_dlxtp_1 mean over input states (state written by a transient) | 0 |
| cell_rise | delay | 171 | 0.003291 ns | 0.39 | drvhv_xor2_1 B->Y when "A" [0][0] | 0 |
| clear | equal | 2 | equal | - | drvhv_sdfrtp_1 Q ("IQ") over RESET_B: IQ written to the opposite of what it forces first, CLK idle | 0 |
| data_in | equal | 2 | equal | - | drvhv_dlxtp_1 Q ("IQ") over GATE/D: the enable at each level, IQ written the other way first (a closed latch holds it) | 0 |
| fall_capacitance | capacitance | 1 | 2.733e-06 pF | 0.01 | drvhv_einvp_1 TE | 0 |
| fall_constraint | constraint | 42 | 0.0091 ns | 0.46 | drvhv_dfstp_1 D setup_rising [1][1] | 0 |
| fall_power | energy | 159 | 0.3403 pJ | 5.45 | drvhv_sdfrtp_1 RESET_B->Q clear [6][6] | 2 |
| fall_transition | transition | 168 | 0.002799 ns | 0.45 | drvhv_dfrtp_1 RESET_B->Q clear [0][0] | 0 |
| function | equal | 16 | equal | - | drvhv_xor2_1 Y over A/B | 0 |
| leakage_power | leakage | 116 | 0.002542 nW | 0.02 | drvhv_dfstp_1 when "!CLK & !D & !SET_B" VPWR | 0 |
| max_transition | limit | 21 | 0.2101 ns | 0.70 | drvhv_xor2_1 Y: largest output transition at max_capacitance 0.133 pF (A->Y; input 0.05 and 3.2 ns) | 0 |
| min_pulse_width_high | constraint | 4 | 0.0044 ns | 0.22 | drvhv_dfstp_1 CLK | 0 |
| min_pulse_width_low | constraint | 7 | 0.0031 ns | 0.16 | drvhv_sdfrtp_1 CLK | 0 |
| next_state | equal | 3 | equal | - | drvhv_sdfrtp_1 Q ("IQ") over D/SCD/SCE: one rising edge of CLK, IQ written the other way first | 0 |
| preset | equal | 1 | equal | - | drvhv_dfstp_1 Q ("IQ") over SET_B: IQ written to the opposite of what it forces first, CLK idle | 0 |
| rise_capacitance | capacitance | 1 | 3.64e-06 pF | 0.02 | drvhv_einvp_1 TE | 0 |
| rise_constraint | constraint | 60 | 0.01 ns | 0.50 | drvhv_sdfrtp_1 SCE setup_rising [1][1] (worst of D=0 SCD=1, D=1 SCD=0) | 0 |
| rise_power | energy | 156 | 0.0002359 pJ | 0.14 | drvhv_fa_1 CIN->COUT [0][0] | 0 |
| rise_transition | transition | 165 | 0.002271 ns | 0.33 | drvhv_buf_2 A->X [0][0] | 0 |
| three_state | equal | 2 | equal | - | drvhv_einvp_1 Z over A/TE (Z released, D driven) | 0 |
| timing_sense | equal | 54 | equal | - | drvhv_xor2_1 B->Y when "A" | 0 |
| timing_type | equal | 39 | equal | - | drvhv_sdfrtp_1 SCE setup vs CLK | 0 |
| vih | voltage | 1 | 0.00157 V | 0.08 | drvhv_schmitt_1 A (drvhv_schmitt_1_A): X crosses half its supply as A ramps up | 0 |
| vil | voltage | 1 | 0.0008139 V | 0.04 | drvhv_schmitt_1 A (drvhv_schmitt_1_A): X crosses half its supply as A ramps down | 0 |
| when | equal | 5 | equal | - | drvhv_sdfrtp_1 CLK internal_power over D/SCD/SCE/Q | 0 |

Past tolerance: 2 (each must be a row of reports/unmet.yaml, or the run fails):

- drvhv__ss_100C_3v30.lib drvhv_dfrtp_1 fall_power RESET_B->Q clear [6][6]: file 1.09 pJ, simulated 0.75104 pJ (allowed 0.0761)
- drvhv__ss_100C_3v30.lib drvhv_sdfrtp_1 fall_power RESET_B->Q clear [6][6]: file 0.9546 pJ, simulated 0.61428 pJ (allowed 0.06243)

## drvhv__ss_100C_3v30_lv1v62.lib

- run: commit c267ace with uncommitted changes; command `python -m checks.libaudit lib/drvhv__tt_025C_3v30.lib lib/drvhv__ss_100C_3v30.lib lib/drvhv__tt_025C_3v30_lv1v80.lib lib/drvhv__ff_n40C_3v30.lib lib/drvhv__ff_n40C_3v30_lv1v80.lib lib/drvhv__ff_n40C_5v00.lib lib/drvhv__ff_n40C_5v00_lv1v80.lib lib/drvhv__ss_100C_3v30_lv1v62.lib lib/drvhv__ss_100C_3v30_lv1v80.lib lib/drvhv__ss_100C_5v00.lib lib/drvhv__ss_100C_5v00_lv1v62.lib lib/drvhv__tt_025C_5v00.lib lib/drvhv__tt_025C_5v00_lv1v80.lib --report reports/liberty_audit.md`; 2026-12-18
- corner read from the file: models `ss`, 100 C, VPWR 3.3 V, LVPWR 1.62 V, VGND 0 V, VPB 3.3 V, VNB 0 V
- 2 cells (drvhv_lsup_1, drvhv_lsdn_1), 57 entries, 10 ngspice decks, 3 s; listed cells not in this file: 20

| entry type | judged as | compared | largest deviation | of its tolerance | at | past tolerance |
|---|---|---|---|---|---|---|
| capacitance | capacitance | 3 | 1.381e-05 pF | 0.00 | drvhv_lsup_1 A (the larger edge) | 0 |
| cell_fall | delay | 6 | 0.0003636 ns | 0.07 | drvhv_lsdn_1 A->X [0][0] | 0 |
| cell_leakage_power | leakage | 2 | 2.376e-05 nW | 0.00 | drvhv_lsup_1 mean over input states | 0 |
| cell_rise | delay | 6 | 0.001333 ns | 0.31 | drvhv_lsdn_1 A->X [0][0] | 0 |
| fall_capacitance | capacitance | 1 | 1.381e-05 pF | 0.00 | drvhv_lsup_1 A | 0 |
| fall_power | energy | 6 | 0.0002536 pJ | 0.02 | drvhv_lsdn_1 A->X [0][0] | 0 |
| fall_transition | transition | 6 | 0.001408 ns | 0.16 | drvhv_lsup_1 A->X [0][0] | 0 |
| function | equal | 2 | equal | - | drvhv_lsup_1 X over A | 0 |
| leakage_power | leakage | 8 | 2.465e-05 nW | 0.00 | drvhv_lsdn_1 when "!A" LVPWR | 0 |
| max_transition | limit | 2 | 0 ns | 0.00 | drvhv_lsup_1 X: largest output transition at max_capacitance 0.16 pF (A->X; input 0.05 and 3.2 ns) = the table's largest load: 2.412 ns, at most the largest input transition 3.2 ns | 0 |
| rise_capacitance | capacitance | 1 | 1.062e-06 pF | 0.00 | drvhv_lsup_1 A | 0 |
| rise_power | energy | 6 | 0.0002264 pJ | 0.07 | drvhv_lsdn_1 A->X [0][0] | 0 |
| rise_transition | transition | 6 | 0.001874 ns | 0.15 | drvhv_lsdn_1 A->X [0][0] | 0 |
| timing_sense | equal | 2 | equal | - | drvhv_lsup_1 A->X | 0 |

Past tolerance: none.

## drvhv__ss_100C_3v30_lv1v80.lib

- run: commit c267ace with uncommitted changes; command `python -m checks.libaudit lib/drvhv__tt_025C_3v30.lib lib/drvhv__ss_100C_3v30.lib lib/drvhv__tt_025C_3v30_lv1v80.lib lib/drvhv__ff_n40C_3v30.lib lib/drvhv__ff_n40C_3v30_lv1v80.lib lib/drvhv__ff_n40C_5v00.lib lib/drvhv__ff_n40C_5v00_lv1v80.lib lib/drvhv__ss_100C_3v30_lv1v62.lib lib/drvhv__ss_100C_3v30_lv1v80.lib lib/drvhv__ss_100C_5v00.lib lib/drvhv__ss_100C_5v00_lv1v62.lib lib/drvhv__tt_025C_5v00.lib lib/drvhv__tt_025C_5v00_lv1v80.lib --report reports/liberty_audit.md`; 2026-12-18
- corner read from the file: models `ss`, 100 C, VPWR 3.3 V, LVPWR 1.8 V, VGND 0 V, VPB 3.3 V, VNB 0 V
- 2 cells (drvhv_lsup_1, drvhv_lsdn_1), 57 entries, 10 ngspice decks, 3 s; listed cells not in this file: 20

| entry type | judged as | compared | largest deviation | of its tolerance | at | past tolerance |
|---|---|---|---|---|---|---|
| capacitance | capacitance | 3 | 2.996e-06 pF | 0.01 | drvhv_lsdn_1 A rising | 0 |
| cell_fall | delay | 6 | 0.0004384 ns | 0.08 | drvhv_lsdn_1 A->X [0][0] | 0 |
| cell_leakage_power | leakage | 2 | 2.97e-05 nW | 0.00 | drvhv_lsdn_1 mean over input states | 0 |
| cell_rise | delay | 6 | 0.0005187 ns | 0.03 | drvhv_lsup_1 A->X [0][0] | 0 |
| fall_capacitance | capacitance | 1 | 3.721e-06 pF | 0.00 | drvhv_lsup_1 A | 0 |
| fall_power | energy | 6 | 0.0002771 pJ | 0.02 | drvhv_lsdn_1 A->X [0][0] | 0 |
| fall_transition | transition | 6 | 0.001634 ns | 0.18 | drvhv_lsup_1 A->X [0][0] | 0 |
| function | equal | 2 | equal | - | drvhv_lsup_1 X over A | 0 |
| leakage_power | leakage | 8 | 4.58e-05 nW | 0.00 | drvhv_lsdn_1 when "A" LVPWR | 0 |
| max_transition | limit | 2 | 0 ns | 0.00 | drvhv_lsup_1 X: largest output transition at max_capacitance 0.16 pF (A->X; input 0.05 and 3.2 ns) = the table's largest load: 2.412 ns, at most the largest input transition 3.2 ns | 0 |
| rise_capacitance | capacitance | 1 | 5.907e-06 pF | 0.01 | drvhv_lsup_1 A | 0 |
| rise_power | energy | 6 | 0.000245 pJ | 0.06 | drvhv_lsdn_1 A->X [0][0] | 0 |
| rise_transition | transition | 6 | 0.002117 ns | 0.17 | drvhv_lsdn_1 A->X [0][0] | 0 |
| timing_sense | equal | 2 | equal | - | drvhv_lsup_1 A->X | 0 |

Past tolerance: none.

## drvhv__ss_100C_5v00.lib

- run: commit c267ace with uncommitted changes; command `python -m checks.libaudit lib/drvhv__tt_025C_3v30.lib lib/drvhv__ss_100C_3v30.lib lib/drvhv__tt_025C_3v30_lv1v80.lib lib/drvhv__ff_n40C_3v30.lib lib/drvhv__ff_n40C_3v30_lv1v80.lib lib/drvhv__ff_n40C_5v00.lib lib/drvhv__ff_n40C_5v00_lv1v80.lib lib/drvhv__ss_100C_3v30_lv1v62.lib lib/drvhv__ss_100C_3v30_lv1v80.lib lib/drvhv__ss_100C_5v00.lib lib/drvhv__ss_100C_5v00_lv1v62.lib lib/drvhv__tt_025C_5v00.lib lib/drvhv__tt_025C_5v00_lv1v80.lib --report reports/liberty_audit.md`; 2026-12-18
- corner read from the file: models `ss`, 100 C, VPWR 5 V, VGND 0 V, VPB 5 V, VNB 0 V
- 20 cells (drvhv_inv_1, drvhv_buf_2, drvhv_nand2_1, drvhv_nor2_1, drvhv_aoi21_1, drvhv_oai21_1, drvhv_mux2_1, drvhv_xor2_1, drvhv_fa_1, drvhv_dfrtp_1, drvhv_dfstp_1, drvhv_sdfrtp_1, drvhv_dlxtp_1, drvhv_dlxtn_1, drvhv_einvp_1, drvhv_ebufn_2, drvhv_schmitt_1, drvhv_tiehi, drvhv_tielo, drvhv_clkbuf_4), 1472 entries, 236 ngspice decks, 201 s; listed cells not in this file: 2

| entry type | judged as | compared | largest deviation | of its tolerance | at | past tolerance |
|---|---|---|---|---|---|---|
| capacitance | capacitance | 81 | 8.15e-05 pF | 0.19 | drvhv_xor2_1 B falling | 0 |
| cell_fall | delay | 174 | 0.001045 ns | 0.25 | drvhv_oai21_1 A2->Y [0][0] | 0 |
| cell_leakage_power | leakage | 20 | 0.0004519 nW | 0.00 | drvhv_clkbuf_4 mean over input states | 0 |
| cell_rise | delay | 171 | 0.001907 ns | 0.34 | drvhv_xor2_1 B->Y when "A" [0][0] | 0 |
| clear | equal | 2 | equal | - | drvhv_sdfrtp_1 Q ("IQ") over RESET_B: IQ written to the opposite of what it forces first, CLK idle | 0 |
| data_in | equal | 2 | equal | - | drvhv_dlxtp_1 Q ("IQ") over GATE/D: the enable at each level, IQ written the other way first (a closed latch holds it) | 0 |
| fall_capacitance | capacitance | 1 | 2.406e-06 pF | 0.01 | drvhv_einvp_1 TE | 0 |
| fall_constraint | constraint | 42 | 0.005 ns | 0.25 | drvhv_sdfrtp_1 SCD hold_rising [1][1] (worst of D=0 SCE=1, D=1 SCE=1) | 0 |
| fall_power | energy | 159 | 0.001036 pJ | 0.76 | drvhv_oai21_1 A1->Y [0][0] | 0 |
| fall_transition | transition | 168 | 0.003858 ns | 0.69 | drvhv_sdfrtp_1 CLK->Q rising_edge [0][0] | 0 |
| function | equal | 16 | equal | - | drvhv_xor2_1 Y over A/B | 0 |
| leakage_power | leakage | 116 | 0.006287 nW | 0.02 | drvhv_dfstp_1 when "!CLK & !D & !SET_B" VPWR | 0 |
| max_transition | limit | 21 | 0.01175 ns | 0.04 | drvhv_einvp_1 Z: largest output transition at max_capacitance 0.1456 pF (A->Z, TE->Z enable; input 0.05 and 3.2 ns) | 0 |
| min_pulse_width_high | constraint | 4 | 0.005 ns | 0.25 | drvhv_dlxtp_1 GATE | 0 |
| min_pulse_width_low | constraint | 7 | 0.2437 ns | 12.18 | drvhv_dfstp_1 CLK | 1 |
| next_state | equal | 3 | equal | - | drvhv_sdfrtp_1 Q ("IQ") over D/SCD/SCE: one rising edge of CLK, IQ written the other way first | 0 |
| preset | equal | 1 | equal | - | drvhv_dfstp_1 Q ("IQ") over SET_B: IQ written to the opposite of what it forces first, CLK idle | 0 |
| rise_capacitance | capacitance | 1 | 1.82e-06 pF | 0.01 | drvhv_einvp_1 TE | 0 |
| rise_constraint | constraint | 60 | 0.005 ns | 0.25 | drvhv_sdfrtp_1 SCD hold_rising [2][2] (worst of D=0 SCE=1, D=1 SCE=1) | 0 |
| rise_power | energy | 156 | 0.0004811 pJ | 0.17 | drvhv_fa_1 CIN->SUM when "A & B" [0][0] | 0 |
| rise_transition | transition | 165 | 0.003542 ns | 0.67 | drvhv_buf_2 A->X [0][0] | 0 |
| three_state | equal | 2 | equal | - | drvhv_einvp_1 Z over A/TE (Z released, D driven) | 0 |
| timing_sense | equal | 54 | equal | - | drvhv_xor2_1 B->Y when "A" | 0 |
| timing_type | equal | 39 | equal | - | drvhv_sdfrtp_1 SCE setup vs CLK | 0 |
| vih | voltage | 1 | 0.0002319 V | 0.01 | drvhv_schmitt_1 A (drvhv_schmitt_1_A): X crosses half its supply as A ramps up | 0 |
| vil | voltage | 1 | 7.34e-05 V | 0.00 | drvhv_schmitt_1 A (drvhv_schmitt_1_A): X crosses half its supply as A ramps down | 0 |
| when | equal | 5 | equal | - | drvhv_sdfrtp_1 CLK internal_power over D/SCD/SCE/Q | 0 |

Past tolerance: 1 (each must be a row of reports/unmet.yaml, or the run fails):

- drvhv__ss_100C_5v00.lib drvhv_dfstp_1 min_pulse_width_low CLK: file 0.1256 ns, simulated 0.36926 ns (allowed 0.02)

## drvhv__ss_100C_5v00_lv1v62.lib

- run: commit c267ace with uncommitted changes; command `python -m checks.libaudit lib/drvhv__tt_025C_3v30.lib lib/drvhv__ss_100C_3v30.lib lib/drvhv__tt_025C_3v30_lv1v80.lib lib/drvhv__ff_n40C_3v30.lib lib/drvhv__ff_n40C_3v30_lv1v80.lib lib/drvhv__ff_n40C_5v00.lib lib/drvhv__ff_n40C_5v00_lv1v80.lib lib/drvhv__ss_100C_3v30_lv1v62.lib lib/drvhv__ss_100C_3v30_lv1v80.lib lib/drvhv__ss_100C_5v00.lib lib/drvhv__ss_100C_5v00_lv1v62.lib lib/drvhv__tt_025C_5v00.lib lib/drvhv__tt_025C_5v00_lv1v80.lib --report reports/liberty_audit.md`; 2026-12-18
- corner read from the file: models `ss`, 100 C, VPWR 5 V, LVPWR 1.62 V, VGND 0 V, VPB 5 V, VNB 0 V
- 2 cells (drvhv_lsup_1, drvhv_lsdn_1), 57 entries, 10 ngspice decks, 3 s; listed cells not in this file: 20

| entry type | judged as | compared | largest deviation | of its tolerance | at | past tolerance |
|---|---|---|---|---|---|---|
| capacitance | capacitance | 3 | 4.106e-06 pF | 0.01 | drvhv_lsdn_1 A rising | 0 |
| cell_fall | delay | 6 | 0.0004573 ns | 0.14 | drvhv_lsdn_1 A->X [0][0] | 0 |
| cell_leakage_power | leakage | 2 | 0.0001038 nW | 0.00 | drvhv_lsup_1 mean over input states | 0 |
| cell_rise | delay | 6 | 0.0007417 ns | 0.49 | drvhv_lsdn_1 A->X [0][0] | 0 |
| fall_capacitance | capacitance | 1 | 2.331e-05 pF | 0.00 | drvhv_lsup_1 A | 0 |
| fall_power | energy | 6 | 0.001707 pJ | 0.07 | drvhv_lsdn_1 A->X [0][0] | 0 |
| fall_transition | transition | 6 | 0.003397 ns | 0.36 | drvhv_lsdn_1 A->X [0][0] | 0 |
| function | equal | 2 | equal | - | drvhv_lsup_1 X over A | 0 |
| leakage_power | leakage | 8 | 0.000229 nW | 0.00 | drvhv_lsup_1 when "A" VPWR | 0 |
| max_transition | limit | 2 | 0 ns | 0.00 | drvhv_lsup_1 X: largest output transition at max_capacitance 0.16 pF (A->X; input 0.05 and 3.2 ns) = the table's largest load: 1.657 ns, at most the largest input transition 3.2 ns | 0 |
| rise_capacitance | capacitance | 1 | 5.334e-06 pF | 0.01 | drvhv_lsup_1 A | 0 |
| rise_power | energy | 6 | 0.0001524 pJ | 0.08 | drvhv_lsdn_1 A->X [0][0] | 0 |
| rise_transition | transition | 6 | 0.002792 ns | 0.27 | drvhv_lsdn_1 A->X [0][0] | 0 |
| timing_sense | equal | 2 | equal | - | drvhv_lsup_1 A->X | 0 |

Past tolerance: none.

## drvhv__tt_025C_3v30.lib

- run: commit 366901f; command `python -m checks.libaudit lib/drvhv__tt_025C_3v30.lib lib/drvhv__ss_100C_3v30.lib lib/drvhv__tt_025C_3v30_lv1v80.lib --report reports/liberty_audit.md`; 2026-12-18
- corner read from the file: models `tt`, 25 C, VPWR 3.3 V, VGND 0 V, VPB 3.3 V, VNB 0 V
- 20 cells (drvhv_inv_1, drvhv_buf_2, drvhv_nand2_1, drvhv_nor2_1, drvhv_aoi21_1, drvhv_oai21_1, drvhv_mux2_1, drvhv_xor2_1, drvhv_fa_1, drvhv_dfrtp_1, drvhv_dfstp_1, drvhv_sdfrtp_1, drvhv_dlxtp_1, drvhv_dlxtn_1, drvhv_einvp_1, drvhv_ebufn_2, drvhv_schmitt_1, drvhv_tiehi, drvhv_tielo, drvhv_clkbuf_4), 1472 entries, 236 ngspice decks, 190 s; listed cells not in this file: 2

| entry type | judged as | compared | largest deviation | of its tolerance | at | past tolerance |
|---|---|---|---|---|---|---|
| capacitance | capacitance | 81 | 6.605e-05 pF | 0.16 | drvhv_xor2_1 B falling | 0 |
| cell_fall | delay | 174 | 0.003339 ns | 0.34 | drvhv_ebufn_2 TE_B->Z three_state_disable [0][0] | 0 |
| cell_leakage_power | leakage | 20 | 8e-05 nW | 0.01 | drvhv_dlxtn_1 mean over input states (state written by a transient) | 0 |
| cell_rise | delay | 171 | 0.002499 ns | 0.36 | drvhv_xor2_1 B->Y when "A" [0][0] | 0 |
| clear | equal | 2 | equal | - | drvhv_sdfrtp_1 Q ("IQ") over RESET_B: IQ written to the opposite of what it forces first, CLK idle | 0 |
| data_in | equal | 2 | equal | - | drvhv_dlxtp_1 Q ("IQ") over GATE/D: the enable at each level, IQ written the other way first (a closed latch holds it) | 0 |
| fall_capacitance | capacitance | 1 | 2.948e-06 pF | 0.01 | drvhv_einvp_1 TE | 0 |
| fall_constraint | constraint | 42 | 0.0078 ns | 0.39 | drvhv_sdfrtp_1 SCE setup_rising [1][1] (worst of D=0 SCD=1, D=1 SCD=0) | 0 |
| fall_power | energy | 159 | 0.163 pJ | 2.44 | drvhv_sdfrtp_1 RESET_B->Q clear [6][6] | 2 |
| fall_transition | transition | 168 | 0.003396 ns | 0.62 | drvhv_sdfrtp_1 CLK->Q rising_edge [0][0] | 0 |
| function | equal | 16 | equal | - | drvhv_xor2_1 Y over A/B | 0 |
| leakage_power | leakage | 116 | 0.000726 nW | 0.03 | drvhv_dfstp_1 when "!CLK & !D & !SET_B" VPWR | 0 |
| max_transition | limit | 21 | 0.007282 ns | 0.02 | drvhv_ebufn_2 Z: largest output transition at max_capacitance 0.3009 pF (A->Z, TE_B->Z enable; input 0.05 and 3.2 ns) | 0 |
| min_pulse_width_high | constraint | 4 | 0.005 ns | 0.25 | drvhv_dlxtp_1 GATE | 0 |
| min_pulse_width_low | constraint | 7 | 0.0037 ns | 0.19 | drvhv_dfrtp_1 RESET_B | 0 |
| next_state | equal | 3 | equal | - | drvhv_sdfrtp_1 Q ("IQ") over D/SCD/SCE: one rising edge of CLK, IQ written the other way first | 0 |
| preset | equal | 1 | equal | - | drvhv_dfstp_1 Q ("IQ") over SET_B: IQ written to the opposite of what it forces first, CLK idle | 0 |
| rise_capacitance | capacitance | 1 | 2.151e-06 pF | 0.01 | drvhv_einvp_1 TE | 0 |
| rise_constraint | constraint | 60 | 0.00688 ns | 0.34 | drvhv_dlxtp_1 D setup_falling [1][1] | 0 |
| rise_power | energy | 156 | 0.0002493 pJ | 0.20 | drvhv_fa_1 CIN->COUT [0][0] | 0 |
| rise_transition | transition | 165 | 0.003741 ns | 0.70 | drvhv_buf_2 A->X [0][0] | 0 |
| three_state | equal | 2 | equal | - | drvhv_einvp_1 Z over A/TE (Z released, D driven) | 0 |
| timing_sense | equal | 54 | equal | - | drvhv_xor2_1 B->Y when "A" | 0 |
| timing_type | equal | 39 | equal | - | drvhv_sdfrtp_1 SCE setup vs CLK | 0 |
| vih | voltage | 1 | 0.001276 V | 0.06 | drvhv_schmitt_1 A (drvhv_schmitt_1_A): X crosses half its supply as A ramps up | 0 |
| vil | voltage | 1 | 0.003097 V | 0.15 | drvhv_schmitt_1 A (drvhv_schmitt_1_A): X crosses half its supply as A ramps down | 0 |
| when | equal | 5 | equal | - | drvhv_sdfrtp_1 CLK internal_power over D/SCD/SCE/Q | 0 |

Past tolerance: 2 (each must be a row of reports/unmet.yaml, or the run fails):

- drvhv__tt_025C_3v30.lib drvhv_dfrtp_1 fall_power RESET_B->Q clear [6][6]: file 0.955 pJ, simulated 0.79398 pJ (allowed 0.0804)
- drvhv__tt_025C_3v30.lib drvhv_sdfrtp_1 fall_power RESET_B->Q clear [6][6]: file 0.821 pJ, simulated 0.65804 pJ (allowed 0.0668)

## drvhv__tt_025C_3v30_lv1v80.lib

- run: commit 366901f; command `python -m checks.libaudit lib/drvhv__tt_025C_3v30.lib lib/drvhv__ss_100C_3v30.lib lib/drvhv__tt_025C_3v30_lv1v80.lib --report reports/liberty_audit.md`; 2026-12-18
- corner read from the file: models `tt`, 25 C, VPWR 3.3 V, LVPWR 1.8 V, VGND 0 V, VPB 3.3 V, VNB 0 V
- 2 cells (drvhv_lsup_1, drvhv_lsdn_1), 57 entries, 10 ngspice decks, 3 s; listed cells not in this file: 20

| entry type | judged as | compared | largest deviation | of its tolerance | at | past tolerance |
|---|---|---|---|---|---|---|
| capacitance | capacitance | 3 | 1.426e-05 pF | 0.01 | drvhv_lsup_1 A (the larger edge) | 0 |
| cell_fall | delay | 6 | 0.0005812 ns | 0.13 | drvhv_lsdn_1 A->X [0][0] | 0 |
| cell_leakage_power | leakage | 2 | 3.518e-05 nW | 0.00 | drvhv_lsup_1 mean over input states | 0 |
| cell_rise | delay | 6 | 0.000368 ns | 0.10 | drvhv_lsdn_1 A->X [0][0] | 0 |
| fall_capacitance | capacitance | 1 | 1.426e-05 pF | 0.01 | drvhv_lsup_1 A | 0 |
| fall_power | energy | 6 | 0.0008588 pJ | 0.03 | drvhv_lsup_1 A->X [0][0] | 0 |
| fall_transition | transition | 6 | 0.001912 ns | 0.28 | drvhv_lsup_1 A->X [0][0] | 0 |
| function | equal | 2 | equal | - | drvhv_lsup_1 X over A | 0 |
| leakage_power | leakage | 8 | 3.539e-05 nW | 0.00 | drvhv_lsup_1 when "!A" VPWR | 0 |
| max_transition | limit | 2 | 0 ns | 0.00 | drvhv_lsup_1 X: largest output transition at max_capacitance 0.16 pF (A->X; input 0.05 and 3.2 ns) = the table's largest load: 1.907 ns, at most the largest input transition 3.2 ns | 0 |
| rise_capacitance | capacitance | 1 | 3.704e-06 pF | 0.00 | drvhv_lsup_1 A | 0 |
| rise_power | energy | 6 | 0.0003992 pJ | 0.10 | drvhv_lsdn_1 A->X [0][0] | 0 |
| rise_transition | transition | 6 | 0.002188 ns | 0.28 | drvhv_lsup_1 A->X [0][0] | 0 |
| timing_sense | equal | 2 | equal | - | drvhv_lsup_1 A->X | 0 |

Past tolerance: none.

## drvhv__tt_025C_5v00.lib

- run: commit c267ace with uncommitted changes; command `python -m checks.libaudit lib/drvhv__tt_025C_3v30.lib lib/drvhv__ss_100C_3v30.lib lib/drvhv__tt_025C_3v30_lv1v80.lib lib/drvhv__ff_n40C_3v30.lib lib/drvhv__ff_n40C_3v30_lv1v80.lib lib/drvhv__ff_n40C_5v00.lib lib/drvhv__ff_n40C_5v00_lv1v80.lib lib/drvhv__ss_100C_3v30_lv1v62.lib lib/drvhv__ss_100C_3v30_lv1v80.lib lib/drvhv__ss_100C_5v00.lib lib/drvhv__ss_100C_5v00_lv1v62.lib lib/drvhv__tt_025C_5v00.lib lib/drvhv__tt_025C_5v00_lv1v80.lib --report reports/liberty_audit.md`; 2026-12-18
- corner read from the file: models `tt`, 25 C, VPWR 5 V, VGND 0 V, VPB 5 V, VNB 0 V
- 20 cells (drvhv_inv_1, drvhv_buf_2, drvhv_nand2_1, drvhv_nor2_1, drvhv_aoi21_1, drvhv_oai21_1, drvhv_mux2_1, drvhv_xor2_1, drvhv_fa_1, drvhv_dfrtp_1, drvhv_dfstp_1, drvhv_sdfrtp_1, drvhv_dlxtp_1, drvhv_dlxtn_1, drvhv_einvp_1, drvhv_ebufn_2, drvhv_schmitt_1, drvhv_tiehi, drvhv_tielo, drvhv_clkbuf_4), 1472 entries, 236 ngspice decks, 229 s; listed cells not in this file: 2

| entry type | judged as | compared | largest deviation | of its tolerance | at | past tolerance |
|---|---|---|---|---|---|---|
| capacitance | capacitance | 81 | 8.187e-05 pF | 0.19 | drvhv_xor2_1 B falling | 0 |
| cell_fall | delay | 174 | 0.0008422 ns | 0.26 | drvhv_oai21_1 A2->Y [0][0] | 0 |
| cell_leakage_power | leakage | 20 | 0.0002881 nW | 0.01 | drvhv_sdfrtp_1 mean over input states (state written by a transient) | 0 |
| cell_rise | delay | 171 | 0.001574 ns | 0.41 | drvhv_nor2_1 A->Y [0][0] | 0 |
| clear | equal | 2 | equal | - | drvhv_sdfrtp_1 Q ("IQ") over RESET_B: IQ written to the opposite of what it forces first, CLK idle | 0 |
| data_in | equal | 2 | equal | - | drvhv_dlxtp_1 Q ("IQ") over GATE/D: the enable at each level, IQ written the other way first (a closed latch holds it) | 0 |
| fall_capacitance | capacitance | 1 | 1.616e-06 pF | 0.01 | drvhv_einvp_1 TE | 0 |
| fall_constraint | constraint | 42 | 0.01 ns | 0.50 | drvhv_dlxtn_1 D hold_rising [2][2] | 0 |
| fall_power | energy | 159 | 0.001503 pJ | 0.88 | drvhv_oai21_1 A1->Y [0][0] | 0 |
| fall_transition | transition | 168 | 0.005075 ns | 1.31 | drvhv_dfrtp_1 CLK->Q rising_edge [0][0] | 3 |
| function | equal | 16 | equal | - | drvhv_xor2_1 Y over A/B | 0 |
| leakage_power | leakage | 116 | 0.001446 nW | 0.04 | drvhv_dfrtp_1 when "CLK & D & !RESET_B" VPWR | 0 |
| max_transition | limit | 21 | 0.001283 ns | 0.00 | drvhv_tiehi HI: transition from 0 at max_capacitance 0.4625 pF | 0 |
| min_pulse_width_high | constraint | 4 | 0.005 ns | 0.25 | drvhv_sdfrtp_1 CLK | 0 |
| min_pulse_width_low | constraint | 7 | 0.005 ns | 0.25 | drvhv_dfstp_1 CLK | 0 |
| next_state | equal | 3 | equal | - | drvhv_sdfrtp_1 Q ("IQ") over D/SCD/SCE: one rising edge of CLK, IQ written the other way first | 0 |
| preset | equal | 1 | equal | - | drvhv_dfstp_1 Q ("IQ") over SET_B: IQ written to the opposite of what it forces first, CLK idle | 0 |
| rise_capacitance | capacitance | 1 | 1.934e-06 pF | 0.01 | drvhv_einvp_1 TE | 0 |
| rise_constraint | constraint | 60 | 0.01 ns | 0.50 | drvhv_dlxtp_1 D hold_falling [2][2] | 0 |
| rise_power | energy | 156 | 0.000388 pJ | 0.17 | drvhv_fa_1 CIN->COUT [0][0] | 0 |
| rise_transition | transition | 165 | 0.004414 ns | 0.97 | drvhv_dfstp_1 CLK->Q rising_edge [0][0] | 0 |
| three_state | equal | 2 | equal | - | drvhv_einvp_1 Z over A/TE (Z released, D driven) | 0 |
| timing_sense | equal | 54 | equal | - | drvhv_xor2_1 B->Y when "A" | 0 |
| timing_type | equal | 39 | equal | - | drvhv_sdfrtp_1 SCE setup vs CLK | 0 |
| vih | voltage | 1 | 0.005325 V | 0.27 | drvhv_schmitt_1 A (drvhv_schmitt_1_A): X crosses half its supply as A ramps up | 0 |
| vil | voltage | 1 | 2.66e-05 V | 0.00 | drvhv_schmitt_1 A (drvhv_schmitt_1_A): X crosses half its supply as A ramps down | 0 |
| when | equal | 5 | equal | - | drvhv_sdfrtp_1 CLK internal_power over D/SCD/SCE/Q | 0 |

Past tolerance: 3 (each must be a row of reports/unmet.yaml, or the run fails):

- drvhv__tt_025C_5v00.lib drvhv_buf_2 fall_transition A->X [0][0]: file 0.04414 ns, simulated 0.039836 ns (allowed 0.003984)
- drvhv__tt_025C_5v00.lib drvhv_dfrtp_1 fall_transition CLK->Q rising_edge [0][0]: file 0.04367 ns, simulated 0.038595 ns (allowed 0.00386)
- drvhv__tt_025C_5v00.lib drvhv_dfrtp_1 fall_transition RESET_B->Q clear [0][0]: file 0.04288 ns, simulated 0.038134 ns (allowed 0.003813)

## drvhv__tt_025C_5v00_lv1v80.lib

- run: commit c267ace with uncommitted changes; command `python -m checks.libaudit lib/drvhv__tt_025C_3v30.lib lib/drvhv__ss_100C_3v30.lib lib/drvhv__tt_025C_3v30_lv1v80.lib lib/drvhv__ff_n40C_3v30.lib lib/drvhv__ff_n40C_3v30_lv1v80.lib lib/drvhv__ff_n40C_5v00.lib lib/drvhv__ff_n40C_5v00_lv1v80.lib lib/drvhv__ss_100C_3v30_lv1v62.lib lib/drvhv__ss_100C_3v30_lv1v80.lib lib/drvhv__ss_100C_5v00.lib lib/drvhv__ss_100C_5v00_lv1v62.lib lib/drvhv__tt_025C_5v00.lib lib/drvhv__tt_025C_5v00_lv1v80.lib --report reports/liberty_audit.md`; 2026-12-18
- corner read from the file: models `tt`, 25 C, VPWR 5 V, LVPWR 1.8 V, VGND 0 V, VPB 5 V, VNB 0 V
- 2 cells (drvhv_lsup_1, drvhv_lsdn_1), 57 entries, 10 ngspice decks, 3 s; listed cells not in this file: 20

| entry type | judged as | compared | largest deviation | of its tolerance | at | past tolerance |
|---|---|---|---|---|---|---|
| capacitance | capacitance | 3 | 5.764e-05 pF | 0.01 | drvhv_lsup_1 A (the larger edge) | 0 |
| cell_fall | delay | 6 | 0.001234 ns | 0.06 | drvhv_lsup_1 A->X [0][0] | 0 |
| cell_leakage_power | leakage | 2 | 3.36e-05 nW | 0.00 | drvhv_lsup_1 mean over input states | 0 |
| cell_rise | delay | 6 | 0.0002469 ns | 0.15 | drvhv_lsdn_1 A->X [0][0] | 0 |
| fall_capacitance | capacitance | 1 | 5.764e-05 pF | 0.01 | drvhv_lsup_1 A | 0 |
| fall_power | energy | 6 | 0.002159 pJ | 0.08 | drvhv_lsdn_1 A->X [0][0] | 0 |
| fall_transition | transition | 6 | 0.001503 ns | 0.20 | drvhv_lsdn_1 A->X [0][0] | 0 |
| function | equal | 2 | equal | - | drvhv_lsup_1 X over A | 0 |
| leakage_power | leakage | 8 | 4.494e-05 nW | 0.00 | drvhv_lsup_1 when "A" VPWR | 0 |
| max_transition | limit | 2 | 0 ns | 0.00 | drvhv_lsup_1 X: largest output transition at max_capacitance 0.16 pF (A->X; input 0.05 and 3.2 ns) = the table's largest load: 1.344 ns, at most the largest input transition 3.2 ns | 0 |
| rise_capacitance | capacitance | 1 | 1.693e-05 pF | 0.02 | drvhv_lsup_1 A | 0 |
| rise_power | energy | 6 | 0.0005497 pJ | 0.17 | drvhv_lsdn_1 A->X [0][0] | 0 |
| rise_transition | transition | 6 | 0.002033 ns | 0.28 | drvhv_lsup_1 A->X [0][0] | 0 |
| timing_sense | equal | 2 | equal | - | drvhv_lsup_1 A->X | 0 |

Past tolerance: none.
