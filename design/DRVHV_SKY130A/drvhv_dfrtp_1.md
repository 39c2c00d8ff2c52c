# drvhv_dfrtp_1

positive-edge D flip-flop with active-low asynchronous reset RESET_B, output Q. Static, ratio-free: three cross-coupled NAND latches (the classic six-NAND edge-triggered flop, every node driven by a complementary gate, no transmission gate or weak keeper to size against ss/ff or 5 V), Q buffered by an inverter from the slave's QN. NCH_3C1F0 / PCH_5C1F0, one finger per device.

| property | value |
|---|---|
| function | `Q = IQ` |
| size | 22.56 µm × 5.92 µm (47 sites of drvhv_site) |
| area | 133.56 µm² |
| gate columns | 17 (pitch 0.96 µm, gates and S/D stripes on li1 tracks) |
| devices | NCH_3C1F0 (W=1.05) / PCH_5C1F0 (W=1.77), L=0.5 µm |

## Pins

| pin | direction | layer |
|---|---|---|
| CLK | input | li1 gate pad, on a 0.48 µm li1 track |
| D | input | li1 gate pad, on a 0.48 µm li1 track |
| RESET_B | input | li1 gate pad, on a 0.48 µm li1 track |
| Q | output | li1, on a 0.48 µm li1 track |
| VPWR / VGND | power / ground | met1 rails |
| VPB / VNB | nwell / substrate body | tied by drvhv_tap, no current in the cell |

## Devices (the schematic's DEVICES list)

| device | drain | gate | source | m |
|---|---|---|---|---|
| MN1a | g1_s1 | n4 | VGND | 1 |
| MN1b | n1 | n2 | g1_s1 | 1 |
| MP1a | n1 | n4 | VPWR | 1 |
| MP1b | n1 | n2 | VPWR | 1 |
| MN2a | g2_s1 | n1 | VGND | 1 |
| MN2b | g2_s2 | RESET_B | g2_s1 | 1 |
| MN2c | n2 | CLK | g2_s2 | 1 |
| MP2a | n2 | n1 | VPWR | 1 |
| MP2b | n2 | RESET_B | VPWR | 1 |
| MP2c | n2 | CLK | VPWR | 1 |
| MN3a | g3_s1 | n2 | VGND | 1 |
| MN3b | g3_s2 | CLK | g3_s1 | 1 |
| MN3c | n3 | n4 | g3_s2 | 1 |
| MP3a | n3 | n2 | VPWR | 1 |
| MP3b | n3 | CLK | VPWR | 1 |
| MP3c | n3 | n4 | VPWR | 1 |
| MN4a | g4_s1 | n3 | VGND | 1 |
| MN4b | g4_s2 | RESET_B | g4_s1 | 1 |
| MN4c | n4 | D | g4_s2 | 1 |
| MP4a | n4 | n3 | VPWR | 1 |
| MP4b | n4 | RESET_B | VPWR | 1 |
| MP4c | n4 | D | VPWR | 1 |
| MN5a | g5_s1 | n2 | VGND | 1 |
| MN5b | qi | n6 | g5_s1 | 1 |
| MP5a | qi | n2 | VPWR | 1 |
| MP5b | qi | n6 | VPWR | 1 |
| MN6a | g6_s1 | n3 | VGND | 1 |
| MN6b | g6_s2 | RESET_B | g6_s1 | 1 |
| MN6c | n6 | qi | g6_s2 | 1 |
| MP6a | n6 | qi | VPWR | 1 |
| MP6b | n6 | RESET_B | VPWR | 1 |
| MP6c | n6 | n3 | VPWR | 1 |
| MN7 | Q | n6 | VGND | 1 |
| MP7 | Q | n6 | VPWR | 1 |

## Timing (tt_025C_3v30 Liberty: 0.1 ns input transition, 20 fF × drive)

| arc | cell_rise (ns) | cell_fall (ns) |
|---|---|---|
| CLK → Q | 0.981 | 0.656 |
| RESET_B → Q | - | 0.338 |

Constraints and pulse widths (tt, sharpest edges; 3 × 3 tables in the Liberty; stated limits at tt and ss in drvhv_dfrtp_1.yaml):

| figure | ns | limit |
|---|---|---|
| clk_to_q | 0.981 | 2.5 |
| setup | 0.367 | 1.5 |
| hold | 0.086 | 1.0 |
| recovery | 0.383 | 1.5 |
| removal | 0.047 | 1.0 |
| min_pulse_width | 0.469 | 1.5 |

## Checks

DRC (three decks) between taps and in the abutment array, LVS against `drvhv_dfrtp_1.sch`, margin checker, function / DC check at tt and ss: `reports/cells.md`.
