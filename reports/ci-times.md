# CI times

Written by `make ci-times` (scripts/stage-table --write) from the last `make test` (build/stages.tsv):
one section per core count and cache state (`nproc`; warm = the characterisation stage simulated
nothing). `make test` itself only prints the table. Indented stages are inside pytest.

Every run below: a clean clone of main, `./.ci/run`; cold = DRIVEROWS_CACHE in an empty folder;
2 cores = `taskset -c` on two cores (nproc and the pool both follow it). From 94d1ae0 on, each run
had HOME set to a new empty folder and the environment cut to PATH, PDK_ROOT, PDK, FLOW_HOME,
PYTHON_EXE, LANG, TERM and CI=true (`env -i`); warm = DRIVEROWS_CACHE given, holding the cold
run's cache. From the side-by-side stages on, the indented stages overlap in time:
each row is that stage's own wall time; the `tests in ...` rows split the rest of pytest by
test module, so every pytest second is in a named row. Targets (our CI spec; rows of reports/unmet.yaml): cold `make test`
<= 12 min on 8 cores and <= 45 min on 2; warm <= 6 min on 8 cores (the first CI spec's were <= 12 / <= 25
min cold and <= 8 min warm). Before the shared core budget (tool processes 2 at a time on any machine): cold
55 m 17 s on 2 cores, 29.5 min on 8; warm 22 m 37 s on 8.


**The independent Liberty audit's cost** (checks/libaudit on CI's three files: tt_025C_3v30 and
ss_100C_3v30, 20 cells and 1472 entries each, and tt_025C_3v30_lv1v80, 2 cells and 57 entries; every
table kind at 3 points, every constraint over its data patterns; 482 ngspice decks, cold: the audit
simulates afresh each run). 8 cores: 393 s wall, 18.0 min CPU (`python -m checks.libaudit` on the
three files with 8 cells side by side, at 366901f). 2 cores: 625 s, the `Liberty audit`
stage of `pytest tests/test_07d_liberty_audit.py` under `taskset -c 6,7` at 336572c (a warm CI run on
the other six cores). In `make test` it is one more stage beside the others.

## 2 cores, cold cache (2026-12-17, 5357e89)

A clean clone of 5357e89, `taskset -c 6,7 ./.ci/run`, HOME a new empty folder (so the cache under it empty), the
environment cut as above; warm CI runs and the 2-CPU characterisation benchmark ran on the other cores
throughout. Passed: 1284 tests (6 listed misses failed as reports/unmet.yaml says), tree clean, but in
142 m 05 s: past CI's 120 min stop. The characterisation stage (4258 benches, every non-unate state and data
patterns included; 3170 before) took 7307 s of it. The run before the per-state benches, at bbfaddb: 87 m 31 s
(1218 passed; 4363 s of characterisation).

| stage | seconds | exit |
|---|---|---|
| venv | 43.1 | 0 |
| build | 198.0 | 0 |
| pytest | 8284.2 | 0 |
|   collection | 3.4 | 0 |
|   margin (cells + primitives) | 16.0 | 0 |
|   XOR against the kit | 65.5 | 0 |
|   block flow (ORFS synth..GDS) | 213.2 | 0 |
|   gcd flow (ORFS synth..GDS) | 323.0 | 0 |
|   tie/decap DC+AC tt+ss | 979.1 | 0 |
|   drc (3 decks, all layouts) | 1747.7 | 0 |
|   block sign-off (DRC, taps, LVS, margin, GLS, STA) | 1828.9 | 0 |
|   gcd sign-off (DRC, taps, LVS, margin, GLS, STA) | 1524.8 | 0 |
|   lvs (cells + primitives) | 2366.2 | 0 |
|   function tt+ss (logic cells) | 2404.6 | 0 |
|   characterise tt_025C_3v30+ss_100C_3v30+tt_025C_3v30_lv1v80+ss_100C_3v30_lv1v80 (4258 benches simulated, 0 from cache) | 7307.2 | 0 |
|   tests in test_00_determinism.py | 8.7 | 0 |
|   tests in test_00_imports.py | 1.3 | 0 |
|   tests in test_00_jobs.py | 7297.3 | 0 |
|   tests in test_00_make_safety.py | 42.8 | 0 |
|   tests in test_00_tools.py | 8.6 | 0 |
|   tests in test_00_unmet.py | 6.5 | 0 |
|   tests in test_01_rules.py | 17.9 | 0 |
|   tests in test_02_row.py | 8.3 | 0 |
|   tests in test_03_primitives.py | 1.4 | 0 |
|   tests in test_04_cells.py | 65.3 | 0 |
|   tests in test_05_cell_checks.py | 21.2 | 0 |
|   tests in test_05b_check_inputs.py | 68.7 | 0 |
|   tests in test_05c_xschem_netlists.py | 6.7 | 0 |
|   tests in test_06_damage.py | 51.8 | 0 |
|   tests in test_06b_faults.py | 0.2 | 0 |
|   tests in test_07_liberty.py | 213.5 | 0 |
|   tests in test_07b_one_thread.py | 3.0 | 0 |
|   tests in test_07c_liberty_states.py | 14.3 | 0 |
|   tests in test_08_logic_cells.py | 73.8 | 0 |
|   tests in test_08b_level_shifters.py | 1.0 | 0 |
|   tests in test_08c_schmitt_and_tristate.py | 1.8 | 0 |
|   tests in test_09_sequential.py | 14.7 | 0 |
|   tests in test_09b_search_one_process.py | 19.0 | 0 |
|   tests in test_10_block.py | 1.6 | 0 |
|   tests in test_10b_block_gcd.py | 248.8 | 0 |
|   tests in test_10c_synthesis_maps.py | 1.0 | 0 |
|   tests in test_11_kit_xor.py | 47.6 | 0 |
|   tests in test_12_kit_compare.py | 18.3 | 0 |
|   tests in test_13_montecarlo.py | 14.1 | 0 |
|   tests in test_14_core_budget.py | 0.0 | 0 |
| **total (venv + build + pytest)** | 8525.3 (142 m 05 s) | |

## 2 cores, warm cache (2026-12-17, 94d1ae0)

| stage | seconds | exit |
|---|---|---|
| venv | 39.4 | 0 |
| build | 162.2 | 0 |
| pytest | 2546.3 | 0 |
|   drc (3 decks, all layouts) | 1098.5 | 0 |
|   lvs (cells + primitives) | 44.9 | 0 |
|   margin (cells + primitives) | 8.1 | 0 |
|   function tt+ss (logic cells) | 89.0 | 0 |
|   tie/decap DC+AC tt+ss | 1.8 | 0 |
|   characterise tt_025C_3v30+ss_100C_3v30+tt_025C_3v30_lv1v80+ss_100C_3v30_lv1v80 (0 benches simulated, 11474 from cache) | 113.7 | 0 |
|   block flow (ORFS synth..GDS) | 82.7 | 0 |
|   block sign-off (DRC, LVS, margin, GLS, STA) | 101.6 | 0 |
|   gcd flow (ORFS synth..GDS) | 127.3 | 0 |
|   gcd sign-off (DRC, taps, LVS, margin, GLS, STA) | 209.5 | 0 |
|   XOR against the kit | 42.7 | 0 |
| **total (venv + build + pytest)** | 2747.9 (45 m 47 s) | |

## 4 cores, warm cache (2026-12-17, 6163897)

A clean clone of 6163897, `taskset -c 2-5 ./.ci/run`, HOME a new empty folder, the environment cut
as above, DRIVEROWS_CACHE holding the per-state characterisation's cache; a cold 2-core CI (cores 6, 7)
and the 2-CPU characterisation benchmark (cores 0, 1) ran beside it. Passed: 1284 tests (6 listed
misses failed as reports/unmet.yaml says), tree clean. (The 4-core warm run at cc0fe21, 25 m 31 s,
1218 passed, stood here before.)

| stage | seconds | exit |
|---|---|---|
| venv | 48.4 | 0 |
| build | 115.2 | 0 |
| pytest | 1870.4 | 0 |
|   collection | 4.5 | 0 |
|   margin (cells + primitives) | 7.8 | 0 |
|   XOR against the kit | 49.3 | 0 |
|   block flow (ORFS synth..GDS) | 224.0 | 0 |
|   tie/decap DC+AC tt+ss | 314.3 | 0 |
|   gcd flow (ORFS synth..GDS) | 328.6 | 0 |
|   drc (3 decks, all layouts) | 917.6 | 0 |
|   lvs (cells + primitives) | 959.5 | 0 |
|   function tt+ss (logic cells) | 978.3 | 0 |
|   block sign-off (DRC, taps, LVS, margin, GLS, STA) | 717.5 | 0 |
|   characterise tt_025C_3v30+ss_100C_3v30+tt_025C_3v30_lv1v80+ss_100C_3v30_lv1v80 (0 benches simulated, 4258 from cache) | 1007.3 | 0 |
|   gcd sign-off (DRC, taps, LVS, margin, GLS, STA) | 548.3 | 0 |
|   tests in test_00_determinism.py | 5.8 | 0 |
|   tests in test_00_imports.py | 0.5 | 0 |
|   tests in test_00_jobs.py | 1042.5 | 0 |
|   tests in test_00_make_safety.py | 31.1 | 0 |
|   tests in test_00_tools.py | 7.9 | 0 |
|   tests in test_00_unmet.py | 5.5 | 0 |
|   tests in test_01_rules.py | 14.0 | 0 |
|   tests in test_02_row.py | 8.1 | 0 |
|   tests in test_03_primitives.py | 1.2 | 0 |
|   tests in test_04_cells.py | 59.7 | 0 |
|   tests in test_05_cell_checks.py | 18.5 | 0 |
|   tests in test_05b_check_inputs.py | 65.8 | 0 |
|   tests in test_05c_xschem_netlists.py | 4.0 | 0 |
|   tests in test_06_damage.py | 46.3 | 0 |
|   tests in test_06b_faults.py | 0.1 | 0 |
|   tests in test_07_liberty.py | 108.7 | 0 |
|   tests in test_07b_one_thread.py | 2.5 | 0 |
|   tests in test_07c_liberty_states.py | 16.3 | 0 |
|   tests in test_08_logic_cells.py | 68.5 | 0 |
|   tests in test_08b_level_shifters.py | 1.2 | 0 |
|   tests in test_08c_schmitt_and_tristate.py | 1.8 | 0 |
|   tests in test_09_sequential.py | 13.4 | 0 |
|   tests in test_09b_search_one_process.py | 14.2 | 0 |
|   tests in test_10_block.py | 2.0 | 0 |
|   tests in test_10b_block_gcd.py | 244.5 | 0 |
|   tests in test_10c_synthesis_maps.py | 1.0 | 0 |
|   tests in test_11_kit_xor.py | 51.8 | 0 |
|   tests in test_12_kit_compare.py | 14.9 | 0 |
|   tests in test_13_montecarlo.py | 5.6 | 0 |
|   tests in test_14_core_budget.py | 0.0 | 0 |
| **total (venv + build + pytest)** | 2034.0 (33 m 54 s) | |

## 6 cores, warm cache (2026-12-17, 5357e89)

A clean clone of 5357e89, `taskset -c 0-5 ./.ci/run` with HOME a new empty folder, the environment cut
as above and DRIVEROWS_CACHE holding the per-state characterisation's cache (4258 CI-corner benches);
a cold 2-core CI ran on cores 6 and 7 throughout. Passed: 1284 tests (6 listed misses failed as
reports/unmet.yaml says), tree clean.

| stage | seconds | exit |
|---|---|---|
| venv | 42.5 | 0 |
| build | 99.5 | 0 |
| pytest | 1569.6 | 0 |
|   collection | 4.0 | 0 |
|   margin (cells + primitives) | 4.6 | 0 |
|   XOR against the kit | 29.3 | 0 |
|   block flow (ORFS synth..GDS) | 144.7 | 0 |
|   tie/decap DC+AC tt+ss | 181.3 | 0 |
|   gcd flow (ORFS synth..GDS) | 259.4 | 0 |
|   drc (3 decks, all layouts) | 609.8 | 0 |
|   lvs (cells + primitives) | 611.4 | 0 |
|   function tt+ss (logic cells) | 630.3 | 0 |
|   characterise tt_025C_3v30+ss_100C_3v30+tt_025C_3v30_lv1v80+ss_100C_3v30_lv1v80 (0 benches simulated, 4258 from cache) | 642.7 | 0 |
|   block sign-off (DRC, taps, LVS, margin, GLS, STA) | 497.3 | 0 |
|   gcd sign-off (DRC, taps, LVS, margin, GLS, STA) | 338.7 | 0 |
|   tests in test_00_determinism.py | 4.7 | 0 |
|   tests in test_00_imports.py | 0.4 | 0 |
|   tests in test_00_jobs.py | 724.2 | 0 |
|   tests in test_00_make_safety.py | 33.8 | 0 |
|   tests in test_00_tools.py | 9.0 | 0 |
|   tests in test_00_unmet.py | 7.7 | 0 |
|   tests in test_01_rules.py | 16.8 | 0 |
|   tests in test_02_row.py | 9.6 | 0 |
|   tests in test_03_primitives.py | 1.6 | 0 |
|   tests in test_04_cells.py | 66.3 | 0 |
|   tests in test_05_cell_checks.py | 21.5 | 0 |
|   tests in test_05b_check_inputs.py | 78.4 | 0 |
|   tests in test_05c_xschem_netlists.py | 3.9 | 0 |
|   tests in test_06_damage.py | 47.1 | 0 |
|   tests in test_06b_faults.py | 0.1 | 0 |
|   tests in test_07_liberty.py | 107.4 | 0 |
|   tests in test_07b_one_thread.py | 2.8 | 0 |
|   tests in test_07c_liberty_states.py | 16.4 | 0 |
|   tests in test_08_logic_cells.py | 76.6 | 0 |
|   tests in test_08b_level_shifters.py | 1.2 | 0 |
|   tests in test_08c_schmitt_and_tristate.py | 2.1 | 0 |
|   tests in test_09_sequential.py | 13.6 | 0 |
|   tests in test_09b_search_one_process.py | 11.9 | 0 |
|   tests in test_10_block.py | 2.1 | 0 |
|   tests in test_10b_block_gcd.py | 241.8 | 0 |
|   tests in test_10c_synthesis_maps.py | 0.9 | 0 |
|   tests in test_11_kit_xor.py | 43.7 | 0 |
|   tests in test_12_kit_compare.py | 14.3 | 0 |
|   tests in test_13_montecarlo.py | 3.8 | 0 |
|   tests in test_14_core_budget.py | 0.0 | 0 |
| **total (venv + build + pytest)** | 1711.6 (28 m 31 s) | |

## 8 cores, cold cache (2026-12-17, 65cad39)

1218 passed; the tree check then failed the run: reports/block.md held the ss setup slack of the
Liberty before its regeneration (3.983 ns; 3.984 ns now, committed after this run).

| stage | seconds | exit |
|---|---|---|
| venv | 31.0 | 0 |
| build | 53.3 | 0 |
| pytest | 1633.7 | 0 |
|   collection | 2.2 | 0 |
|   margin (cells + primitives) | 3.2 | 0 |
|   XOR against the kit | 23.7 | 0 |
|   block flow (ORFS synth..GDS) | 110.8 | 0 |
|   tie/decap DC+AC tt+ss | 143.3 | 0 |
|   gcd flow (ORFS synth..GDS) | 176.4 | 0 |
|   drc (3 decks, all layouts) | 349.3 | 0 |
|   lvs (cells + primitives) | 399.6 | 0 |
|   function tt+ss (logic cells) | 413.3 | 0 |
|   block sign-off (DRC, taps, LVS, margin, GLS, STA) | 345.5 | 0 |
|   gcd sign-off (DRC, taps, LVS, margin, GLS, STA) | 279.7 | 0 |
|   characterise tt_025C_3v30+ss_100C_3v30+tt_025C_3v30_lv1v80+ss_100C_3v30_lv1v80 (3170 benches simulated, 0 from cache) | 1009.3 | 0 |
|   tests in test_00_determinism.py | 7.2 | 0 |
|   tests in test_00_imports.py | 0.9 | 0 |
|   tests in test_00_jobs.py | 1001.3 | 0 |
|   tests in test_00_make_safety.py | 23.4 | 0 |
|   tests in test_00_tools.py | 7.7 | 0 |
|   tests in test_00_unmet.py | 0.9 | 0 |
|   tests in test_01_rules.py | 9.8 | 0 |
|   tests in test_02_row.py | 6.0 | 0 |
|   tests in test_03_primitives.py | 1.1 | 0 |
|   tests in test_04_cells.py | 42.3 | 0 |
|   tests in test_05_cell_checks.py | 12.9 | 0 |
|   tests in test_05b_check_inputs.py | 48.2 | 0 |
|   tests in test_05c_xschem_netlists.py | 2.3 | 0 |
|   tests in test_06_damage.py | 31.3 | 0 |
|   tests in test_06b_faults.py | 0.1 | 0 |
|   tests in test_07_liberty.py | 141.2 | 0 |
|   tests in test_07b_one_thread.py | 1.2 | 0 |
|   tests in test_08_logic_cells.py | 51.7 | 0 |
|   tests in test_08b_level_shifters.py | 1.0 | 0 |
|   tests in test_08c_schmitt_and_tristate.py | 1.6 | 0 |
|   tests in test_09_sequential.py | 9.4 | 0 |
|   tests in test_09b_search_one_process.py | 6.4 | 0 |
|   tests in test_10_block.py | 1.7 | 0 |
|   tests in test_10b_block_gcd.py | 169.1 | 0 |
|   tests in test_10c_synthesis_maps.py | 0.7 | 0 |
|   tests in test_11_kit_xor.py | 33.8 | 0 |
|   tests in test_12_kit_compare.py | 6.7 | 0 |
|   tests in test_13_montecarlo.py | 9.6 | 0 |
|   tests in test_14_core_budget.py | 0.0 | 0 |
| **total (venv + build + pytest)** | 1718.0 (28 m 38 s) | |

## 8 cores, warm cache (2026-12-18, be79964)

A clean clone of be79964, `./.ci/run` on all 8 cores, HOME a new empty folder, the environment cut as above, DRIVEROWS_CACHE warm: 2926 passed (the 6 listed misses failed as reports/unmet.yaml says), tree clean, 20 m 48 s. New since ae11ea1 (2664 passed, 20 m 07 s): the block timing spec test (test_10e), counter8's RTL test (test_10f), and the block sign-off's per-corner SPEF extraction (setup at ss / max RC, hold at ff / min RC, both at tt / nom) in the counter8 and gcd stages.

| stage | seconds | exit |
|---|---|---|
| venv | 19.9 | 0 |
| build | 30.0 | 0 |
| pytest | 1199.0 | 0 |
|   collection | 2.6 | 0 |
|   margin (cells + primitives) | 2.0 | 0 |
|   XOR against the kit | 12.9 | 0 |
|   tie/decap DC+AC tt+ss | 72.4 | 0 |
|   block flow (ORFS synth..GDS) | 118.8 | 0 |
|   gcd flow (ORFS synth..GDS) | 106.0 | 0 |
|   drc (3 decks, all layouts) | 208.7 | 0 |
|   lvs (cells + primitives) | 236.1 | 0 |
|   function tt+ss (logic cells) | 244.6 | 0 |
|   characterise tt_025C_3v30+ss_100C_3v30+tt_025C_3v30_lv1v80+ss_100C_3v30_lv1v80 (0 benches simulated, 4258 from cache) | 253.9 | 0 |
|   block sign-off (DRC, taps, LVS, margin, GLS, STA) | 189.5 | 0 |
|   gcd sign-off (DRC, taps, LVS, margin, GLS, STA) | 210.2 | 0 |
|   Liberty audit (tt_025C_3v30, ss_100C_3v30, tt_025C_3v30_lv1v80: 482 decks) | 423.2 | 1 |
|   tests in test_00_determinism.py | 5.5 | 0 |
|   tests in test_00_extremes.py | 49.2 | 0 |
|   tests in test_00_gates.py | 10.9 | 0 |
|   tests in test_00_imports.py | 0.3 | 0 |
|   tests in test_00_jobs.py | 357.2 | 0 |
|   tests in test_00_make_safety.py | 18.7 | 0 |
|   tests in test_00_tools.py | 7.1 | 0 |
|   tests in test_00_unmet.py | 3.6 | 0 |
|   tests in test_01_rules.py | 6.4 | 0 |
|   tests in test_02_row.py | 3.1 | 0 |
|   tests in test_03_primitives.py | 0.8 | 0 |
|   tests in test_04_cells.py | 34.2 | 0 |
|   tests in test_05_cell_checks.py | 7.7 | 0 |
|   tests in test_05b_check_inputs.py | 50.8 | 0 |
|   tests in test_05c_xschem_netlists.py | 1.5 | 0 |
|   tests in test_05d_check_gate_limits.py | 2.8 | 0 |
|   tests in test_05e_checks_that_cannot_run.py | 61.5 | 0 |
|   tests in test_05f_lvs_owns_devices_and_pins.py | 36.2 | 0 |
|   tests in test_05g_cut_coverage.py | 22.1 | 0 |
|   tests in test_05h_drc_attribution.py | 19.5 | 0 |
|   tests in test_06_damage.py | 18.9 | 0 |
|   tests in test_06b_faults.py | 0.3 | 0 |
|   tests in test_07_liberty.py | 43.9 | 0 |
|   tests in test_07b_one_thread.py | 0.9 | 0 |
|   tests in test_07c_liberty_states.py | 6.6 | 0 |
|   tests in test_07d_liberty_audit.py | 161.1 | 0 |
|   tests in test_07e_liberty_gate_limits.py | 2.9 | 0 |
|   tests in test_07f_audit_gate_limits.py | 2.5 | 0 |
|   tests in test_08_logic_cells.py | 10.9 | 0 |
|   tests in test_08b_level_shifters.py | 0.6 | 0 |
|   tests in test_08c_schmitt_and_tristate.py | 1.0 | 0 |
|   tests in test_08d_spec_gate_limits.py | 2.6 | 0 |
|   tests in test_09_sequential.py | 6.3 | 0 |
|   tests in test_09b_search_one_process.py | 4.1 | 0 |
|   tests in test_10_block.py | 7.4 | 0 |
|   tests in test_10b_block_gcd.py | 158.8 | 0 |
|   tests in test_10c_synthesis_maps.py | 0.6 | 0 |
|   tests in test_10d_block_gate_limits.py | 27.0 | 0 |
|   tests in test_10e_block_spec.py | 3.9 | 0 |
|   tests in test_10f_counter8_rtl.py | 1.2 | 0 |
|   tests in test_11_kit_xor.py | 18.5 | 0 |
|   tests in test_12_kit_compare.py | 6.9 | 0 |
|   tests in test_13_montecarlo.py | 2.0 | 0 |
|   tests in test_14_core_budget.py | 0.0 | 0 |
| **total (venv + build + pytest)** | 1248.9 (20 m 48 s) | |
