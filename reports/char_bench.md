# Characterisation benchmark

## Whole library, cold

`python bench/char_bench.py` (`make char-bench`): `python -m driverows.characterise` for one corner with an empty cache (Magic extraction of every cell and every simulation), pinned with taskset to the first N CPUs; the runner's pool then holds N simulators. Each Liberty written must equal the committed one at 3 significant digits. Measured on 2026-12-17 at cc0fe21 with local changes. Each ngspice process runs one thread (`set num_threads=1` in every deck) and reads the run-time cut of the kit's model library to the g5v0d10v5 subcircuits (driverows.characterise.models). Targets (issue 14): tt cold <= 2 min on 8 CPUs and <= 6 min on 2. Before the run-time model subset, the one pool and the bisection, tt + ss cold took 32 m 16 s on 2 cores (302 benches, each loading the whole model library).

| corner | CPUs | wall | benches simulated | equal to lib/ |
|---|---|---|---|---|
| tt_025C_3v30 | 2 | 1274 s (21.2 min) | 1549 | yes |
| ss_100C_3v30 | 2 | 1363 s (22.7 min) | 1549 | yes |

## Peer characteriser

CharLib 1.0.0 (PyPI) next to ours on drvhv_inv_1 at tt_025C_3v30: `make peer-bench` -> reports/char_peer.md.
