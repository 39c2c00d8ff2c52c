# Cells

Library count: 28 cells. DRC counts are for the cell between tap cells (magic / mr / lydrc); the abutment array is in reports/drc.md. Function = extracted netlist with caps in ngspice vs the Verilog model in iverilog, every input combination, swing >= 90 % / <= 10 % of VPWR; for ties the output level under load and for decaps the VPWR-VGND capacitance (checks.static). Written by `make test`.

| cell | area (um2) | DRC magic / mr / lydrc | LVS | margin (a) / (b) | function tt | function ss |
|---|---|---|---|---|---|---|
| drvhv_aoi21_1 | 45.47 | 0 / 0 / 0 | match | 0 / 0 | pass | pass |
| drvhv_buf_16 | 113.66 | 0 / 0 / 0 | match | 0 / 0 | pass | pass |
| drvhv_buf_2 | 31.26 | 0 / 0 / 0 | match | 0 / 0 | pass | pass |
| drvhv_buf_4 | 39.78 | 0 / 0 / 0 | match | 0 / 0 | pass | pass |
| drvhv_buf_8 | 65.36 | 0 / 0 / 0 | match | 0 / 0 | pass | pass |
| drvhv_decap_4 | 31.26 | 0 / 0 / 0 | match | 0 / 0 | pass 13.3 fF, leakage 2.22e-07 nA | pass 13.2 fF, leakage 6.94e-08 nA |
| drvhv_decap_8 | 53.99 | 0 / 0 / 0 | match | 0 / 0 | pass 26.1 fF, leakage -3.89e-07 nA | pass 25.8 fF, leakage -4.02e-07 nA |
| drvhv_dfrtp_1 | 133.56 | 0 / 0 / 0 | match | 0 / 0 | pass | pass |
| drvhv_dlxtp_1 | 82.41 | 0 / 0 / 0 | match | 0 / 0 | pass | pass |
| drvhv_fill_1 | 2.84 | 0 / 0 / 0 | ports match (no devices) | 0 / 0 | n/a | n/a |
| drvhv_fill_2 | 5.68 | 0 / 0 / 0 | ports match (no devices) | 0 / 0 | n/a | n/a |
| drvhv_fill_4 | 11.37 | 0 / 0 / 0 | ports match (no devices) | 0 / 0 | n/a | n/a |
| drvhv_inv_1 | 14.21 | 0 / 0 / 0 | match | 0 / 0 | pass | pass |
| drvhv_inv_16 | 88.09 | 0 / 0 / 0 | match | 0 / 0 | pass | pass |
| drvhv_inv_2 | 19.89 | 0 / 0 / 0 | match | 0 / 0 | pass | pass |
| drvhv_inv_4 | 28.42 | 0 / 0 / 0 | match | 0 / 0 | pass | pass |
| drvhv_inv_8 | 48.31 | 0 / 0 / 0 | match | 0 / 0 | pass | pass |
| drvhv_mux2_1 | 51.15 | 0 / 0 / 0 | match | 0 / 0 | pass | pass |
| drvhv_nand2_1 | 22.73 | 0 / 0 / 0 | match | 0 / 0 | pass | pass |
| drvhv_nand2_2 | 34.10 | 0 / 0 / 0 | match | 0 / 0 | pass | pass |
| drvhv_nand2_4 | 56.83 | 0 / 0 / 0 | match | 0 / 0 | pass | pass |
| drvhv_nand3_1 | 45.47 | 0 / 0 / 0 | match | 0 / 0 | pass | pass |
| drvhv_nor2_1 | 34.10 | 0 / 0 / 0 | match | 0 / 0 | pass | pass |
| drvhv_nor2_2 | 56.83 | 0 / 0 / 0 | match | 0 / 0 | pass | pass |
| drvhv_oai21_1 | 45.47 | 0 / 0 / 0 | match | 0 / 0 | pass | pass |
| drvhv_tap | 8.52 | 0 / 0 / 0 | ports match (no devices) | 0 / 0 | n/a | n/a |
| drvhv_tiehi | 14.21 | 0 / 0 / 0 | match | 0 / 0 | pass 3.259 V at 10 uA | pass 3.249 V at 10 uA |
| drvhv_tielo | 14.21 | 0 / 0 / 0 | match | 0 / 0 | pass 0.021 V at 10 uA | pass 0.029 V at 10 uA |

Abutment array: magic 0 / mr 0 / lydrc 0.
