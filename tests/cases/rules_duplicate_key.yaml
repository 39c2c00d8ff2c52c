# m1.2 given twice (yaml.safe_load would keep the second, 0.14, silently)
# driverows rule table: one row per SkyWater sky130 rule our generators use.
#
# Columns (all required):
#   deck_min  the SkyWater periphery-rule value in um (where Magic's deck is looser than the
#             spec, the spec value; for a row with kind: max it is the deck maximum)
#   relaxed   the value we draw, in um, on the 0.005 um manufacturing grid; >= deck_min
#             (<= deck_min for kind: max). Generators and the row template read ONLY this column.
#   source    where deck_min comes from
# Optional: kind: min (default) | exact | max
#
# Margins, per rule family (why: yield over density; a shape drawn at the deck value is one
# mask bias away from a violation):
#   widths / spacings of diff, tap, poly, li1, met1 ........ +10 %, at least +0.02 um
#   enclosures / extensions (licon, mcon, implant, well) .... +0.02 um (endcap, S/D +0.03)
#   HV well / hvi / hvntm rules ............................. +10 %, at least +0.03 um
#   cut sizes (licon.1, ct.1) and HV gate length (hvpoly.13). exact: the device is defined by them
#   latch-up tap distance (max) ............................. 20 % below the deck maximum
#   minimum areas (kind: area, um2) ......................... +10 %
#
# Sources: "spec" = https://skywater-pdk.readthedocs.io/en/main/rules/periphery.html;
# "lydrc" = $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A.lydrc;
# "magic" = $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech.

rules:
  # --- diffusion and tap (LV family rules that also bind HV shapes) ---
  difftap.2:      {deck_min: 0.42,  relaxed: 0.46,  source: "spec difftap.2 / magic 'Transistor width' / lydrc: min gate width outside areaid.sc"}
  difftap.3:      {deck_min: 0.27,  relaxed: 0.30,  source: "spec difftap.3 / magic 'MV Diffusion to MV tap spacing'"}
  # --- HV diffusion and tap ---
  hvdifftap.14:   {deck_min: 0.29,  relaxed: 0.32,  source: "spec hvdifftap.14 / lydrc: min diff width inside hvi"}
  hvdifftap.15a:  {deck_min: 0.30,  relaxed: 0.34,  source: "spec hvdifftap.15a / lydrc: diff spacing inside hvi"}
  hvdifftap.15b:  {deck_min: 0.37,  relaxed: 0.41,  source: "spec hvdifftap.15b / magic: MV n+diff to MV p-tap 0.37"}
  hvdifftap.17:   {deck_min: 0.33,  relaxed: 0.37,  source: "spec hvdifftap.17 / lydrc: HV nwell enclosure of p+diff"}
  hvdifftap.18:   {deck_min: 0.43,  relaxed: 0.48,  source: "spec hvdifftap.18 (magic checks only 0.34): HV nwell to n+diff"}
  hvdifftap.19:   {deck_min: 0.33,  relaxed: 0.37,  source: "spec hvdifftap.19 / lydrc: HV nwell enclosure of n+tap"}
  hvdifftap.20:   {deck_min: 0.43,  relaxed: 0.48,  source: "spec hvdifftap.20 (magic checks only 0.13): HV nwell to p+tap"}
  hvdifftap.22:   {deck_min: 0.18,  relaxed: 0.21,  source: "spec hvdifftap.22 / lydrc: hvi enclosure of diff or tap"}
  hvdifftap.23:   {deck_min: 0.18,  relaxed: 0.21,  source: "spec hvdifftap.23 / lydrc: hvi spacing to diff or tap"}
  hvdifftap.25:   {deck_min: 1.07,  relaxed: 1.18,  source: "spec hvdifftap.25 / lydrc: n+diff spacing across a p+tap"}
  hvdifftap.ptap_to_nwell_pdiff: {deck_min: 0.76, relaxed: 0.84, source: "magic 'MV Diffusion in N-well to P-tap spacing' (hvdifftap.20 + 17/19)"}
  # --- poly ---
  poly.2:         {deck_min: 0.21,  relaxed: 0.24,  source: "spec poly.2"}
  poly.4:         {deck_min: 0.075, relaxed: 0.10,  source: "spec poly.4: poly on field to diff"}
  poly.7:         {deck_min: 0.25,  relaxed: 0.28,  source: "spec poly.7: diff extension past gate"}
  poly.8:         {deck_min: 0.13,  relaxed: 0.16,  source: "spec poly.8: poly endcap past diff"}
  hvpoly.13:      {deck_min: 0.50,  relaxed: 0.50,  kind: exact, source: "spec hvpoly.13: HV gate length (device parameter)"}
  # --- local interconnect contact (licon1) ---
  licon.1:        {deck_min: 0.17,  relaxed: 0.17,  kind: exact, source: "spec licon.1: licon is exactly 0.17 square"}
  licon.2:        {deck_min: 0.17,  relaxed: 0.19,  source: "spec licon.2"}
  licon.5a:       {deck_min: 0.04,  relaxed: 0.06,  source: "spec licon.5a: diff enclosure of licon"}
  licon.5c:       {deck_min: 0.06,  relaxed: 0.08,  source: "spec licon.5c: diff enclosure of licon, one of two adjacent sides"}
  licon.7:        {deck_min: 0.12,  relaxed: 0.14,  source: "spec licon.7: tap enclosure of licon, one of two opposite sides"}
  licon.8:        {deck_min: 0.05,  relaxed: 0.07,  source: "spec licon.8: poly enclosure of licon"}
  licon.8a:       {deck_min: 0.08,  relaxed: 0.10,  source: "spec licon.8a: poly enclosure of licon, one of two opposite sides"}
  licon.11:       {deck_min: 0.055, relaxed: 0.075, source: "spec licon.11: diff licon to gate"}
  licon.14:       {deck_min: 0.19,  relaxed: 0.21,  source: "spec licon.14: poly licon to diff/tap"}
  # --- li1 ---
  li.1:           {deck_min: 0.17,  relaxed: 0.20,  source: "spec li.1"}
  li.3:           {deck_min: 0.17,  relaxed: 0.20,  source: "spec li.3"}
  li.5:           {deck_min: 0.08,  relaxed: 0.10,  source: "spec li.5: li1 enclosure of licon, one of two adjacent sides"}
  # --- mcon (ct) ---
  ct.1:           {deck_min: 0.17,  relaxed: 0.17,  kind: exact, source: "spec ct.1: mcon is exactly 0.17 square"}
  ct.2:           {deck_min: 0.19,  relaxed: 0.21,  source: "spec ct.2"}
  ct.4:           {deck_min: 0.0,   relaxed: 0.02,  source: "spec ct.4: li1 enclosure of mcon"}
  # --- met1 ---
  m1.1:           {deck_min: 0.14,  relaxed: 0.16,  source: "spec m1.1"}
  m1.2:           {deck_min: 0.14,  relaxed: 0.16,  source: "spec m1.2"}
  m1.2:           {deck_min: 0.14,  relaxed: 0.14,  source: "duplicate row"}
  m1.4:           {deck_min: 0.03,  relaxed: 0.05,  source: "spec m1.4: met1 enclosure of mcon"}
  m1.5:           {deck_min: 0.06,  relaxed: 0.08,  source: "spec m1.5: met1 enclosure of mcon, one of two adjacent sides"}
  # --- upper metals and vias (routing in blocks: tech LEF of platform/drvhv) ---
  via.1a:         {deck_min: 0.15,  relaxed: 0.15,  kind: exact, source: "spec via.1a: via is exactly 0.15 square"}
  via.2:          {deck_min: 0.17,  relaxed: 0.19,  source: "spec via.2"}
  via.4a:         {deck_min: 0.055, relaxed: 0.075, source: "spec via.4a: met1 enclosure of via"}
  via.5a:         {deck_min: 0.085, relaxed: 0.105, source: "spec via.5a: met1 enclosure of via, one of two adjacent sides"}
  m2.1:           {deck_min: 0.14,  relaxed: 0.16,  source: "spec m2.1"}
  m2.2:           {deck_min: 0.14,  relaxed: 0.16,  source: "spec m2.2"}
  m2.4:           {deck_min: 0.055, relaxed: 0.075, source: "spec m2.4: met2 enclosure of via"}
  m2.5:           {deck_min: 0.085, relaxed: 0.105, source: "spec m2.5: met2 enclosure of via, one of two adjacent sides"}
  via2.1a:        {deck_min: 0.20,  relaxed: 0.20,  kind: exact, source: "spec via2.1a: via2 is exactly 0.2 square"}
  via2.2:         {deck_min: 0.20,  relaxed: 0.22,  source: "spec via2.2"}
  via2.4:         {deck_min: 0.04,  relaxed: 0.06,  source: "spec via2.4: met2 enclosure of via2"}
  via2.5:         {deck_min: 0.085, relaxed: 0.105, source: "spec via2.5: met2 enclosure of via2, one of two adjacent sides"}
  m3.1:           {deck_min: 0.30,  relaxed: 0.33,  source: "spec m3.1"}
  m3.2:           {deck_min: 0.30,  relaxed: 0.33,  source: "spec m3.2"}
  m3.4:           {deck_min: 0.065, relaxed: 0.085, source: "spec m3.4: met3 enclosure of via2"}
  via3.1:         {deck_min: 0.20,  relaxed: 0.20,  kind: exact, source: "spec via3.1: via3 is exactly 0.2 square"}
  via3.2:         {deck_min: 0.20,  relaxed: 0.22,  source: "spec via3.2"}
  via3.4:         {deck_min: 0.06,  relaxed: 0.08,  source: "spec via3.4: met3 enclosure of via3"}
  via3.5:         {deck_min: 0.09,  relaxed: 0.11,  source: "spec via3.5: met3 enclosure of via3, one of two adjacent sides"}
  m4.1:           {deck_min: 0.30,  relaxed: 0.33,  source: "spec m4.1"}
  m4.2:           {deck_min: 0.30,  relaxed: 0.33,  source: "spec m4.2"}
  m4.3:           {deck_min: 0.065, relaxed: 0.085, source: "spec m4.3: met4 enclosure of via3"}
  via4.1:         {deck_min: 0.80,  relaxed: 0.80,  kind: exact, source: "spec via4.1: via4 is exactly 0.8 square"}
  via4.2:         {deck_min: 0.80,  relaxed: 0.88,  source: "spec via4.2"}
  via4.4:         {deck_min: 0.19,  relaxed: 0.21,  source: "spec via4.4: met4 enclosure of via4"}
  m5.1:           {deck_min: 1.60,  relaxed: 1.76,  source: "spec m5.1"}
  m5.2:           {deck_min: 1.60,  relaxed: 1.76,  source: "spec m5.2"}
  m5.3:           {deck_min: 0.31,  relaxed: 0.33,  source: "spec m5.3: met5 enclosure of via4"}
  # minimum areas (um2) of the routing layers, for the router (tech LEF MINAREA)
  li.6:           {deck_min: 0.0561, relaxed: 0.062, kind: area, source: "spec li.6: li1 minimum area (um2)"}
  m1.6:           {deck_min: 0.083, relaxed: 0.092, kind: area, source: "spec m1.6: met1 minimum area (um2)"}
  m2.6:           {deck_min: 0.0676, relaxed: 0.075, kind: area, source: "spec m2.6: met2 minimum area (um2)"}
  m3.6:           {deck_min: 0.24,  relaxed: 0.265, kind: area, source: "spec m3.6: met3 minimum area (um2)"}
  m4.4a:          {deck_min: 0.24,  relaxed: 0.265, kind: area, source: "spec m4.4a: met4 minimum area (um2)"}
  m5.4:           {deck_min: 4.0,   relaxed: 4.4, kind: area,   source: "spec m5.4: met5 minimum area (um2)"}
  # --- wells and HV marks ---
  nwell.1:        {deck_min: 0.84,  relaxed: 0.93,  source: "spec nwell.1"}
  nwell.2a:       {deck_min: 1.27,  relaxed: 1.40,  source: "spec nwell.2a"}
  hvi.1:          {deck_min: 0.60,  relaxed: 0.66,  source: "spec hvi.1"}
  hvi.2a:         {deck_min: 0.70,  relaxed: 0.77,  source: "spec hvi.2a"}
  hvntm.1:        {deck_min: 0.70,  relaxed: 0.77,  source: "spec hvntm.1"}
  hvntm.2:        {deck_min: 0.70,  relaxed: 0.77,  source: "spec hvntm.2"}
  hvntm.3:        {deck_min: 0.185, relaxed: 0.215, source: "spec hvntm.3: hvntm enclosure of HV n+diff"}
  hvntm.6a:       {deck_min: 0.185, relaxed: 0.215, source: "spec hvntm.6a / magic hvntm_block: hvntm spacing to p+tap"}
  # --- source/drain implants ---
  nsd.1:          {deck_min: 0.38,  relaxed: 0.42,  source: "spec nsd.1"}
  nsd.2:          {deck_min: 0.38,  relaxed: 0.42,  source: "spec nsd.2"}
  nsd.5a:         {deck_min: 0.125, relaxed: 0.145, source: "spec nsd.5a: nsdm enclosure of diff/tap"}
  psd.1:          {deck_min: 0.38,  relaxed: 0.42,  source: "spec psd.1"}
  psd.2:          {deck_min: 0.38,  relaxed: 0.42,  source: "spec psd.2"}
  psd.5a:         {deck_min: 0.125, relaxed: 0.145, source: "spec psd.5a: psdm enclosure of diff/tap"}
  # --- nitride poly cut (poly contacts) ---
  licon.15:       {deck_min: 0.10,  relaxed: 0.12,  source: "spec licon.15: npc enclosure of poly licon"}
  npc.1:          {deck_min: 0.27,  relaxed: 0.30,  source: "spec npc.1"}
  npc.2:          {deck_min: 0.27,  relaxed: 0.30,  source: "spec npc.2"}
  npc.4:          {deck_min: 0.09,  relaxed: 0.11,  source: "spec npc.4: npc spacing to gate"}
  # --- latch-up ---
  latchup.2:      {deck_min: 15.0,  relaxed: 12.0,  kind: max, source: "spec LU.2 / magic: n-diff within 15 um of a p-tap (ORFS sky130hd taps at 14)"}
