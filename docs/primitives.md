# FET primitives (datasheet)

`driverows/fet.py`; family in `tech/primitives.yaml`. Devices: `sky130_fd_pr__nfet_g5v0d10v5`
(NCH) and `sky130_fd_pr__pfet_g5v0d10v5` (PCH), gates vertical, shared source/drain between
fingers.

## Names

`<NCH|PCH>_<k>C<a>F<d>[_NF<n>]`: k licon cuts per source/drain stripe, gate length
L = a.d × hvpoly.13 (0.5 µm), n fingers. `NCH_2C1F0` = 2 cuts, L = 0.5 µm; `NCH_2C2F0` = L = 1.0 µm.

## Width from the contacts (relaxed rules)

    W = max(k·licon.1 + (k−1)·licon.2 + 2·licon.5c, difftap.2)

For k ≥ 2 the k cuts stack along W. For k = 1 the stripe holds two cuts side by side along L
(so every stripe has two cuts), and W is set by difftap.2 (minimum gate width).

    finger pitch = L + 2·licon.11 + (cut column width)
    diffusion length = 2·max(poly.7, licon.11 + column + licon.5a) + n·L + (n−1)·(pitch − L)

Sources: li1 stripes joined by an li1 bar on the device's rail side (pin S, li1). Drains: two
mcon per stripe (stacked when the stripe is long enough, else side by side) under one met1
strap (pin D, met1). Gates: joined by a poly bar on the row-middle side with two poly licons
under npc (pin G, li1). Bulk: the substrate (NCH, VGND) or nwell (PCH, VPWR) through drvhv_tap.
NCH sits at the bottom of the nfet band (diff from 1.235 µm), PCH at the bottom of the pfet
band (diff from 3.57 µm); the widest that fits is 1.485 µm (NCH) and 1.995 µm (PCH).

## Sizes (µm)

| primitive | W | L | finger pitch | diffusion length, NF1 / NF2 / NF3 / NF4 |
|---|---|---|---|---|
| NCH_1C1F0 | 0.460 | 0.500 | 1.180 | 1.830 / 3.010 / 4.190 / 5.370 |
| NCH_1C2F0 | 0.460 | 1.000 | 1.680 | 2.330 / 4.010 / 5.690 / 7.370 |
| NCH_2C1F0 | 0.690 | 0.500 | 0.820 | 1.110 / 1.930 / 2.750 / 3.570 |
| NCH_2C2F0 | 0.690 | 1.000 | 1.320 | 1.610 / 2.930 / 4.250 / 5.570 |
| NCH_4C1F0 | 1.410 | 0.500 | 0.820 | 1.110 / 1.930 / 2.750 / 3.570 |
| NCH_4C2F0 | 1.410 | 1.000 | 1.320 | 1.610 / 2.930 / 4.250 / 5.570 |
| PCH_1C1F0 | 0.460 | 0.500 | 1.180 | 1.830 / 3.010 / 4.190 / 5.370 |
| PCH_1C2F0 | 0.460 | 1.000 | 1.680 | 2.330 / 4.010 / 5.690 / 7.370 |
| PCH_2C1F0 | 0.690 | 0.500 | 0.820 | 1.110 / 1.930 / 2.750 / 3.570 |
| PCH_2C2F0 | 0.690 | 1.000 | 1.320 | 1.610 / 2.930 / 4.250 / 5.570 |
| PCH_4C1F0 | 1.410 | 0.500 | 0.820 | 1.110 / 1.930 / 2.750 / 3.570 |
| PCH_4C2F0 | 1.410 | 1.000 | 1.320 | 1.610 / 2.930 / 4.250 / 5.570 |

## Checks

Each member of the family is built as a test structure (primitive between tap cells) and must
be 0 in all three DRC decks, match in LVS against the netlist made from its name alone
(`fet.reference_netlist`), and leave both margin-checker lists empty: `reports/drc.md`,
`reports/lvs.md`, `reports/margin.md`.
