# drvhv_oai21_1

OR-AND-invert, Y = !((A1 | A2) & B1). Two NCH_3C1F0 per input, A1||A2 in series with B1; two A1-A2 PCH_5C1F0 stacks and two B1 PCH_5C1F0 in parallel (every pull-up path as strong as drvhv_inv_1's pfet).

| property | value |
|---|---|
| function | `Y = !((A1|A2)&B1)` |
| size | 7.68 µm × 5.92 µm (16 sites of drvhv_site) |
| area | 45.47 µm² |
| gate columns | 6 (pitch 0.96 µm, gates and S/D stripes on li1 tracks) |
| devices | NCH_3C1F0 (W=1.05) / PCH_5C1F0 (W=1.77), L=0.5 µm |

## Pins

| pin | direction | layer |
|---|---|---|
| A1 | input | li1 gate pad, on a 0.48 µm li1 track |
| A2 | input | li1 gate pad, on a 0.48 µm li1 track |
| B1 | input | li1 gate pad, on a 0.48 µm li1 track |
| Y | output | li1, on a 0.48 µm li1 track |
| VPWR / VGND | power / ground | met1 rails |
| VPB / VNB | nwell / substrate body | tied by drvhv_tap, no current in the cell |

## Devices (the schematic's DEVICES list)

| device | drain | gate | source | m |
|---|---|---|---|---|
| MN1 | n1 | A1 | VGND | 2 |
| MN2 | n1 | A2 | VGND | 2 |
| MN3 | Y | B1 | n1 | 2 |
| MP1 | p1 | A1 | VPWR | 1 |
| MP2 | Y | A2 | p1 | 1 |
| MP3 | Y | A2 | p2 | 1 |
| MP4 | p2 | A1 | VPWR | 1 |
| MP5 | Y | B1 | VPWR | 2 |

## Timing (tt_025C_3v30 Liberty: 0.1 ns input transition, 20 fF × drive)

| arc | cell_rise (ns) | cell_fall (ns) |
|---|---|---|
| A1 → Y | 0.286 | 0.184 |
| A2 → Y | 0.264 | 0.161 |
| B1 → Y | 0.138 | 0.144 |

Worst edge 0.286 ns against drvhv_inv_1's 0.202 ns: ratio 1.41 (stated maximum in drvhv_oai21_1.yaml).

## Checks

DRC (three decks) between taps and in the abutment array, LVS against `drvhv_oai21_1.sch`, margin checker, function / DC check at tt and ss: `reports/cells.md`.
