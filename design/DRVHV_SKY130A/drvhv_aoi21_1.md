# drvhv_aoi21_1

AND-OR-invert, Y = !(A1 & A2 | B1). Two A1-A2 NCH_3C1F0 stacks and two B1 NCH_3C1F0 in parallel; two PCH_5C1F0 per input, A1||A2 in series with B1 (every pull-up path as strong as drvhv_inv_1's pfet).

| property | value |
|---|---|
| function | `Y = !(A1&A2|B1)` |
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
| MN1 | n1 | A1 | VGND | 1 |
| MN2 | Y | A2 | n1 | 1 |
| MN3 | Y | A2 | n2 | 1 |
| MN4 | n2 | A1 | VGND | 1 |
| MN5 | Y | B1 | VGND | 2 |
| MP1 | p1 | A1 | VPWR | 2 |
| MP2 | p1 | A2 | VPWR | 2 |
| MP3 | Y | B1 | p1 | 2 |

## Timing (tt_025C_3v30 Liberty: 0.1 ns input transition, 20 fF × drive)

| arc | cell_rise (ns) | cell_fall (ns) |
|---|---|---|
| A1 → Y | 0.278 | 0.179 |
| A2 → Y | 0.251 | 0.173 |
| B1 → Y | 0.172 | 0.103 |

Worst edge 0.278 ns against drvhv_inv_1's 0.202 ns: ratio 1.37 (stated maximum in drvhv_aoi21_1.yaml).

## Checks

DRC (three decks) between taps and in the abutment array, LVS against `drvhv_aoi21_1.sch`, margin checker, function / DC check at tt and ss: `reports/cells.md`.
