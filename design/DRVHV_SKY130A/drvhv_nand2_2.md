# drvhv_nand2_2

2-input NAND, Y = !(A & B), twice drvhv_nand2_1: two A-B stacks of NCH_3C1F0 in parallel, two PCH_5C1F0 per input.

| property | value |
|---|---|
| function | `Y = !(A&B)` |
| size | 5.76 µm × 5.92 µm (12 sites of drvhv_site) |
| area | 34.10 µm² |
| gate columns | 4 (pitch 0.96 µm, gates and S/D stripes on li1 tracks) |
| devices | NCH_3C1F0 (W=1.05) / PCH_5C1F0 (W=1.77), L=0.5 µm |

## Pins

| pin | direction | layer |
|---|---|---|
| A | input | li1 gate pad, on a 0.48 µm li1 track |
| B | input | li1 gate pad, on a 0.48 µm li1 track |
| Y | output | li1, on a 0.48 µm li1 track |
| VPWR / VGND | power / ground | met1 rails |
| VPB / VNB | nwell / substrate body | tied by drvhv_tap, no current in the cell |

## Devices (the schematic's DEVICES list)

| device | drain | gate | source | m |
|---|---|---|---|---|
| MN1 | n1 | A | VGND | 1 |
| MN2 | Y | B | n1 | 1 |
| MN3 | Y | B | n2 | 1 |
| MN4 | n2 | A | VGND | 1 |
| MP1 | Y | A | VPWR | 2 |
| MP2 | Y | B | VPWR | 2 |

## DC level

The output stays within 10 % of its rail while carrying 100 µA at tt and ss (test_08_logic_cells).

## Checks

DRC (three decks) between taps and in the abutment array, LVS against `drvhv_nand2_2.sch`, margin checker, function / DC check at tt and ss: `reports/cells.md`.
