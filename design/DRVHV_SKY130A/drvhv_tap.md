# drvhv_tap

Well tap. Ties the nwell (n-tap, two licon cuts stacked, so the nwell encloses it by hvdifftap.19 even at a row end) to VPWR and the p-substrate (p-tap, two licon cuts side by side, low enough to leave the hvntm band above it) to VGND. Both taps are strapped on li1 to the rails through three mcon cuts per rail on the site lattice. One tap cell must sit within latchup.2 (relaxed 12 um; deck 15 um) of every diffusion in a row.

| property | value |
|---|---|
| library | DRVHV_SKY130A (sky130 g5v0d10v5, 3.3 V) |
| LEF class | CORE WELLTAP |
| size | 1.44 µm × 5.92 µm (3 site(s) of drvhv_site 0.48 × 5.92) |
| area | 8.52 µm² |
| devices | none |

## Pins

| pin | use | layer |
|---|---|---|
| VPWR | power | met1 rail, 0.48 µm, centred on the top edge |
| VGND | ground | met1 rail, 0.48 µm, centred on the bottom edge |

## Views

`drvhv_tap.py` (generator), `.sch`/`.sym` (supply pins only), `.v` (empty module, power pins behind
`USE_POWER_PINS`), `.lef`, `.yaml`. GDS and the Magic view are built into `build/` by `make`.

## Checks

DRC (Magic drc(full), sky130A_mr.drc with feol/beol/offgrid/floating_met, sky130A.lydrc with FEOL on)
between tap cells and in the abutment array: see `reports/drc.md`. LVS: no devices, so the check is
the port list of the extraction against the xschem netlist (`reports/lvs.md`).
