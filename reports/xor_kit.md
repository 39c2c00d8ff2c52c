# XOR against the kit

Each cell's diff, poly and met1 XORed against 771 kit standard cells (sky130_fd_sc_hd.gds, sky130_fd_sc_hdll.gds) in R0/MX/MY/R180 after aligning origins; a copy = an empty XOR on a layer that holds shapes. Written by `make xor` and `make test`.

| cell | kit cells | copies | closest kit cell | its XOR area (um2, 3 layers) |
|---|---|---|---|---|
| drvhv_aoi21_1 | 771 | 0 | sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 | 45.598 |
| drvhv_buf_16 | 771 | 0 | sky130_fd_sc_hd__tapvpwrvgnd_1 | 126.629 |
| drvhv_buf_2 | 771 | 0 | sky130_fd_sc_hd__tapvpwrvgnd_1 | 22.712 |
| drvhv_buf_4 | 771 | 0 | sky130_fd_sc_hd__tapvpwrvgnd_1 | 34.487 |
| drvhv_buf_8 | 771 | 0 | sky130_fd_sc_hd__tapvpwrvgnd_1 | 65.468 |
| drvhv_decap_4 | 771 | 0 | sky130_fd_sc_hdll__diode_8 | 26.426 |
| drvhv_decap_8 | 771 | 0 | sky130_fd_sc_hdll__clkinv_12 | 53.972 |
| drvhv_dfrtp_1 | 771 | 0 | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | 154.230 |
| drvhv_dlxtp_1 | 771 | 0 | sky130_fd_sc_hdll__diode_8 | 78.818 |
| drvhv_fill_1 | 771 | 0 | sky130_fd_sc_hd__tapvpwrvgnd_1 | 0.461 |
| drvhv_fill_2 | 771 | 0 | sky130_fd_sc_hd__tapvpwrvgnd_1 | 0.922 |
| drvhv_fill_4 | 771 | 0 | sky130_fd_sc_hd__tapvpwrvgnd_1 | 1.843 |
| drvhv_inv_1 | 771 | 0 | sky130_fd_sc_hd__tapvpwrvgnd_1 | 8.311 |
| drvhv_inv_16 | 771 | 0 | sky130_fd_sc_hd__tapvpwrvgnd_1 | 100.453 |
| drvhv_inv_2 | 771 | 0 | sky130_fd_sc_hd__tapvpwrvgnd_1 | 14.599 |
| drvhv_inv_4 | 771 | 0 | sky130_fd_sc_hd__tapvpwrvgnd_1 | 26.374 |
| drvhv_inv_8 | 771 | 0 | sky130_fd_sc_hd__tapvpwrvgnd_1 | 51.067 |
| drvhv_mux2_1 | 771 | 0 | sky130_fd_sc_hdll__diode_8 | 53.028 |
| drvhv_nand2_1 | 771 | 0 | sky130_fd_sc_hd__lpflow_bleeder_1 | 15.538 |
| drvhv_nand2_2 | 771 | 0 | sky130_fd_sc_hdll__diode_8 | 30.730 |
| drvhv_nand2_4 | 771 | 0 | sky130_fd_sc_hdll__clkinv_12 | 63.652 |
| drvhv_nand3_1 | 771 | 0 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | 46.914 |
| drvhv_nor2_1 | 771 | 0 | sky130_fd_sc_hd__fill_8 | 30.229 |
| drvhv_nor2_2 | 771 | 0 | sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_4 | 62.422 |
| drvhv_oai21_1 | 771 | 0 | sky130_fd_sc_hdll__diode_8 | 47.652 |
| drvhv_tap | 771 | 0 | sky130_fd_sc_hd__tapvpwrvgnd_1 | 1.382 |
| drvhv_tiehi | 771 | 0 | sky130_fd_sc_hd__fill_4 | 7.989 |
| drvhv_tielo | 771 | 0 | sky130_fd_sc_hd__tapvpwrvgnd_1 | 8.617 |
