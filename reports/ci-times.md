# CI times

Written by `make test` (scripts/stage-table): one section per core count (`nproc`).
Indented stages are inside pytest.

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
