# Cells

Library count: 13 cells. DRC counts are for the cell between tap cells (magic / mr / lydrc); the abutment array is in reports/drc.md. Function = extracted netlist with caps in ngspice vs the Verilog model in iverilog, every input combination, swing >= 90 % / <= 10 % of VPWR. Written by `make test`.

| cell | area (um2) | DRC magic / mr / lydrc | LVS | margin (a) / (b) | function tt | function ss |
|---|---|---|---|---|---|---|
| drvhv_buf_16 | 113.66 | 0 / 0 / 0 | match | 0 / 0 | pass | pass |
| drvhv_buf_2 | 31.26 | 0 / 0 / 0 | match | 0 / 0 | pass | pass |
| drvhv_buf_4 | 39.78 | 0 / 0 / 0 | match | 0 / 0 | pass | pass |
| drvhv_buf_8 | 65.36 | 0 / 0 / 0 | match | 0 / 0 | pass | pass |
| drvhv_fill_1 | 2.84 | 0 / 0 / 0 | ports match (no devices) | 0 / 0 | n/a | n/a |
| drvhv_fill_2 | 5.68 | 0 / 0 / 0 | ports match (no devices) | 0 / 0 | n/a | n/a |
| drvhv_fill_4 | 11.37 | 0 / 0 / 0 | ports match (no devices) | 0 / 0 | n/a | n/a |
| drvhv_inv_1 | 14.21 | 0 / 0 / 0 | match | 0 / 0 | pass | pass |
| drvhv_inv_16 | 88.09 | 0 / 0 / 0 | match | 0 / 0 | pass | pass |
| drvhv_inv_2 | 19.89 | 0 / 0 / 0 | match | 0 / 0 | pass | pass |
| drvhv_inv_4 | 28.42 | 0 / 0 / 0 | match | 0 / 0 | pass | pass |
| drvhv_inv_8 | 48.31 | 0 / 0 / 0 | match | 0 / 0 | pass | pass |
| drvhv_tap | 8.52 | 0 / 0 / 0 | ports match (no devices) | 0 / 0 | n/a | n/a |

Abutment array: magic 0 / mr 0 / lydrc 0.
