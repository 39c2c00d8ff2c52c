# CI times

Written by `make ci-times` (scripts/stage-table --write) from the last `make test` (build/stages.tsv):
one section per core count and cache state (`nproc`; warm = the characterisation stage simulated
nothing). `make test` itself only prints the table. Indented stages are inside pytest.

Every run below: a clean clone of main, `./.ci/run`; cold = DRIVEROWS_CACHE in an empty folder;
2 cores = `taskset -c` on two cores (nproc and the pool both follow it). From 94d1ae0 on, each run
had HOME set to a new empty folder and the environment cut to PATH, PDK_ROOT, PDK, FLOW_HOME,
PYTHON_EXE, LANG, TERM and CI=true (`env -i`); warm = DRIVEROWS_CACHE given, holding the cold
run's cache. From the side-by-side stages on (issue 26), the indented stages overlap in time:
each row is that stage's own wall time; the `tests in ...` rows split the rest of pytest by
test module, so every pytest second is in a named row. Targets (issue 26): cold `make test`
<= 12 min on 8 cores and <= 45 min on 2; warm <= 6 min on 8 cores (issue 14's were <= 12 / <= 25
min cold and <= 8 min warm). Before issue 14 (tool processes 2 at a time on any machine): cold
55 m 17 s on 2 cores, 29.5 min on 8; warm 22 m 37 s on 8.

## 2 cores, cold cache (2026-12-16, 7fac85d)

| stage | seconds | exit |
|---|---|---|
| venv | 20.8 | 0 |
| build | 33.5 | 0 |
| pytest | 1043.7 | 0 |
|   drc (3 decks, all layouts) | 99.0 | 0 |
|   lvs (cells + primitives) | 19.9 | 0 |
|   margin (cells + primitives) | 2.7 | 0 |
|   function tt+ss (logic cells) | 15.2 | 0 |
|   tie/decap DC+AC tt+ss | 1.3 | 0 |
|   characterise tt_025C_3v30+ss_100C_3v30 (2398 benches simulated, 20 from cache) | 551.5 | 0 |
|   block flow (ORFS synth..GDS) | 53.8 | 0 |
|   block sign-off (DRC, LVS, margin, GLS, STA) | 58.4 | 0 |
|   XOR against the kit | 16.8 | 0 |
| **total (venv + build + pytest)** | 1098.0 (18 m 18 s) | |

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

## 8 cores, cold cache (2026-12-17, 7af35fd)

| stage | seconds | exit |
|---|---|---|
| venv | 14.8 | 0 |
| build | 36.0 | 0 |
| pytest | 2081.5 | 0 |
|   drc (3 decks, all layouts) | 174.7 | 0 |
|   lvs (cells + primitives) | 8.6 | 0 |
|   margin (cells + primitives) | 1.4 | 0 |
|   function tt+ss (logic cells) | 37.8 | 0 |
|   tie/decap DC+AC tt+ss | 0.6 | 0 |
|   characterise tt_025C_3v30+ss_100C_3v30+tt_025C_3v30_lv1v80+ss_100C_3v30_lv1v80 (11454 benches simulated, 20 from cache) | 969.9 | 0 |
|   block flow (ORFS synth..GDS) | 52.8 | 0 |
|   block sign-off (DRC, LVS, margin, GLS, STA) | 67.5 | 0 |
|   gcd flow (ORFS synth..GDS) | 80.2 | 0 |
|   gcd sign-off (DRC, taps, LVS, margin, GLS, STA) | 123.7 | 0 |
|   XOR against the kit | 7.5 | 0 |
| **total (venv + build + pytest)** | 2132.3 (35 m 32 s) | |

## 8 cores, warm cache (2026-12-17, 7b68abf)

| stage | seconds | exit |
|---|---|---|
| venv | 14.3 | 0 |
| build | 30.7 | 0 |
| pytest | 1012.5 | 0 |
|   drc (3 decks, all layouts) | 161.7 | 0 |
|   lvs (cells + primitives) | 7.3 | 0 |
|   margin (cells + primitives) | 1.1 | 0 |
|   function tt+ss (logic cells) | 31.0 | 0 |
|   tie/decap DC+AC tt+ss | 0.5 | 0 |
|   characterise tt_025C_3v30+ss_100C_3v30+tt_025C_3v30_lv1v80+ss_100C_3v30_lv1v80 (0 benches simulated, 11474 from cache) | 68.5 | 0 |
|   block flow (ORFS synth..GDS) | 53.2 | 0 |
|   block sign-off (DRC, LVS, margin, GLS, STA) | 60.8 | 0 |
|   gcd flow (ORFS synth..GDS) | 75.8 | 0 |
|   gcd sign-off (DRC, taps, LVS, margin, GLS, STA) | 119.2 | 0 |
|   XOR against the kit | 6.7 | 0 |
| **total (venv + build + pytest)** | 1057.5 (17 m 37 s) | |
