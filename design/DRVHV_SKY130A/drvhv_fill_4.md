# drvhv_fill_4

Filler, 4 site(s). Continues the met1 rails, the nwell and the hvi band across a gap between cells; holds no diffusion, poly or contacts.

| property | value |
|---|---|
| library | DRVHV_SKY130A (sky130 g5v0d10v5, 3.3 V) |
| LEF class | CORE SPACER |
| size | 1.92 µm × 5.92 µm (4 site(s) of drvhv_site 0.48 × 5.92) |
| area | 11.36 µm² |
| devices | none |

## Pins

| pin | use | layer |
|---|---|---|
| VPWR | power | met1 rail, 0.48 µm, centred on the top edge |
| VGND | ground | met1 rail, 0.48 µm, centred on the bottom edge |

## Views

`drvhv_fill_4.py` (generator), `.sch`/`.sym` (supply pins only), `.v` (empty module, power pins behind
`USE_POWER_PINS`), `.lef`, `.yaml`. GDS and the Magic view are built into `build/` by `make`.

## Checks

DRC (Magic drc(full), sky130A_mr.drc with feol/beol/offgrid/floating_met, sky130A.lydrc with FEOL on)
between tap cells and in the abutment array: see `reports/drc.md`. LVS: no devices, so the check is
the port list of the extraction against the xschem netlist (`reports/lvs.md`).
