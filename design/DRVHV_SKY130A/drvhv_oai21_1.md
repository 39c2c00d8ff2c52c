# drvhv_oai21_1

OR-AND-invert, Y = !((A1 | A2) & B1). A1||A2 NCH_3C1F0 in series with two B1 NCH_3C1F0; A1-A2 PCH_5C1F0 stack parallel to two B1 PCH_5C1F0.

| property | value |
|---|---|
| function | `Y = !((A1|A2)&B1)` |
| size | 5.76 µm × 5.92 µm (12 sites of drvhv_site) |
| area | 34.10 µm² |
| gate columns | 4 (pitch 0.96 µm, gates and S/D stripes on li1 tracks) |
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
| MN2 | n1 | A2 | VGND | 1 |
| MN3 | Y | B1 | n1 | 2 |
| MP1 | p1 | A1 | VPWR | 1 |
| MP2 | Y | A2 | p1 | 1 |
| MP3 | Y | B1 | VPWR | 2 |

## DC level

The output stays within 10 % of its rail while carrying 100 µA at tt and ss (test_08_logic_cells).

## Checks

DRC (three decks) between taps and in the abutment array, LVS against `drvhv_oai21_1.sch`, margin checker, function / DC check at tt and ss: `reports/cells.md`.
