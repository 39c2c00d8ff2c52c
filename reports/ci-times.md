# CI times

Written by `make ci-times` (scripts/stage-table --write) from the last `make test` (build/stages.tsv):
one section per core count (`nproc`). `make test` itself only prints the table.
Indented stages are inside pytest.

Both runs below: a clean clone of main, `./.ci/run`. The 2-core run (`taskset -c 0,1`) had a
cold characterisation cache (DRIVEROWS_CACHE in an empty folder: all 302 benches simulated);
the 8-core run a warm one (0 simulated). Tool processes run DRIVEROWS_JOBS = 2 side by side
on either, so 8 cores speed up only `make -j` and the cache. A warm 2-core run is the cold
one less about 31 minutes of characterisation (about 24 min).

## 2 cores (2026-12-16, b48efb6)

| stage | seconds | exit |
|---|---|---|
| venv | 20.0 | 0 |
| build | 24.5 | 0 |
| pytest | 3272.5 | 0 |
|   drc (3 decks, all layouts) | 718.1 | 0 |
|   lvs (cells + primitives) | 25.6 | 0 |
|   margin (cells + primitives) | 3.6 | 0 |
|   function tt+ss (logic cells) | 160.3 | 0 |
|   tie/decap DC+AC tt+ss | 31.6 | 0 |
|   characterise tt_025C_3v30+ss_100C_3v30 (302 benches simulated, 0 from cache) | 1936.2 | 0 |
|   block flow (ORFS synth..GDS) | 59.7 | 0 |
|   block sign-off (DRC, LVS, margin, GLS, STA) | 72.9 | 0 |
|   XOR against the kit | 30.0 | 0 |
| **total (venv + build + pytest)** | 3317.0 (55 m 17 s) | |

## 8 cores (2026-12-16, b48efb6)

| stage | seconds | exit |
|---|---|---|
| venv | 24.7 | 0 |
| build | 9.5 | 0 |
| pytest | 1322.8 | 0 |
|   drc (3 decks, all layouts) | 658.9 | 0 |
|   lvs (cells + primitives) | 23.7 | 0 |
|   margin (cells + primitives) | 4.1 | 0 |
|   function tt+ss (logic cells) | 195.1 | 0 |
|   tie/decap DC+AC tt+ss | 33.6 | 0 |
|   characterise tt_025C_3v30+ss_100C_3v30 (0 benches simulated, 302 from cache) | 21.5 | 0 |
|   block flow (ORFS synth..GDS) | 59.7 | 0 |
|   block sign-off (DRC, LVS, margin, GLS, STA) | 57.1 | 0 |
|   XOR against the kit | 25.1 | 0 |
| **total (venv + build + pytest)** | 1357.0 (22 m 37 s) | |
