# drvhv_dlxtp_1

transparent-high D latch (D, GATE, Q). Static, ratio-free: the four-NAND gated latch (sn = !(D & GATE), rn = !(sn & GATE) = D while GATE is high, so the set and reset inputs never fall together), Q buffered by an inverter from QN. NCH_3C1F0 / PCH_5C1F0.

| property | value |
|---|---|
| function | `Q = IQ` |
| size | 13.92 µm × 5.92 µm (29 sites of drvhv_site) |
| area | 82.41 µm² |
| gate columns | 9 (pitch 0.96 µm, gates and S/D stripes on li1 tracks) |
| devices | NCH_3C1F0 (W=1.05) / PCH_5C1F0 (W=1.77), L=0.5 µm |

## Pins

| pin | direction | layer |
|---|---|---|
| D | input | li1 gate pad, on a 0.48 µm li1 track |
| GATE | input | li1 gate pad, on a 0.48 µm li1 track |
| Q | output | li1, on a 0.48 µm li1 track |
| VPWR / VGND | power / ground | met1 rails |
| VPB / VNB | nwell / substrate body | tied by drvhv_tap, no current in the cell |

## Devices (the schematic's DEVICES list)

| device | drain | gate | source | m |
|---|---|---|---|---|
| MN1a | g1_s1 | D | VGND | 1 |
| MN1b | sn | GATE | g1_s1 | 1 |
| MP1a | sn | D | VPWR | 1 |
| MP1b | sn | GATE | VPWR | 1 |
| MN2a | g2_s1 | sn | VGND | 1 |
| MN2b | rn | GATE | g2_s1 | 1 |
| MP2a | rn | sn | VPWR | 1 |
| MP2b | rn | GATE | VPWR | 1 |
| MN3a | g3_s1 | sn | VGND | 1 |
| MN3b | qi | qb | g3_s1 | 1 |
| MP3a | qi | sn | VPWR | 1 |
| MP3b | qi | qb | VPWR | 1 |
| MN4a | g4_s1 | rn | VGND | 1 |
| MN4b | qb | qi | g4_s1 | 1 |
| MP4a | qb | rn | VPWR | 1 |
| MP4b | qb | qi | VPWR | 1 |
| MN5 | Q | qb | VGND | 1 |
| MP5 | Q | qb | VPWR | 1 |

## Timing (tt_025C_3v30 Liberty: 0.1 ns input transition, 20 fF × drive)

| arc | cell_rise (ns) | cell_fall (ns) |
|---|---|---|
| D → Q | 0.729 | 0.649 |
| GATE → Q | 0.709 | 0.468 |

Constraints and pulse widths (tt, sharpest edges; 3 × 3 tables in the Liberty; stated limits at tt and ss in drvhv_dlxtp_1.yaml):

| figure | ns | limit |
|---|---|---|
| clk_to_q | 0.709 | 2.5 |
| setup | 0.445 | 1.5 |
| hold | -0.281 | 1.0 |
| min_pulse_width | 0.272 | 1.5 |

## Checks

DRC (three decks) between taps and in the abutment array, LVS against `drvhv_dlxtp_1.sch`, margin checker, function / DC check at tt and ss: `reports/cells.md`.
