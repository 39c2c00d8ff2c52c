# m1.2 relaxed off the 0.005 grid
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
#
# Sources: "spec" = https://skywater-pdk.readthedocs.io/en/main/rules/periphery.html;
# "lydrc" = $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A.lydrc;
# "magic" = $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech.

rules:
  # --- diffusion and tap (LV family rules that also bind HV shapes) ---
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
  m1.2:           {deck_min: 0.14,  relaxed: 0.163,  source: "spec m1.2"}
  m1.4:           {deck_min: 0.03,  relaxed: 0.05,  source: "spec m1.4: met1 enclosure of mcon"}
  m1.5:           {deck_min: 0.06,  relaxed: 0.08,  source: "spec m1.5: met1 enclosure of mcon, one of two adjacent sides"}
  # --- wells and HV marks ---
  nwell.1:        {deck_min: 0.84,  relaxed: 0.93,  source: "spec nwell.1"}
  nwell.2a:       {deck_min: 1.27,  relaxed: 1.40,  source: "spec nwell.2a"}
  hvi.1:          {deck_min: 0.60,  relaxed: 0.66,  source: "spec hvi.1"}
  hvi.2a:         {deck_min: 0.70,  relaxed: 0.77,  source: "spec hvi.2a"}
  hvntm.1:        {deck_min: 0.70,  relaxed: 0.77,  source: "spec hvntm.1"}
  hvntm.2:        {deck_min: 0.70,  relaxed: 0.77,  source: "spec hvntm.2"}
  hvntm.3:        {deck_min: 0.185, relaxed: 0.215, source: "spec hvntm.3: hvntm enclosure of HV n+diff"}
  # --- source/drain implants ---
  nsd.1:          {deck_min: 0.38,  relaxed: 0.42,  source: "spec nsd.1"}
  nsd.2:          {deck_min: 0.38,  relaxed: 0.42,  source: "spec nsd.2"}
  nsd.5a:         {deck_min: 0.125, relaxed: 0.145, source: "spec nsd.5a: nsdm enclosure of diff/tap"}
  psd.1:          {deck_min: 0.38,  relaxed: 0.42,  source: "spec psd.1"}
  psd.2:          {deck_min: 0.38,  relaxed: 0.42,  source: "spec psd.2"}
  psd.5a:         {deck_min: 0.125, relaxed: 0.145, source: "spec psd.5a: psdm enclosure of diff/tap"}
  # --- latch-up ---
  latchup.2:      {deck_min: 15.0,  relaxed: 12.0,  kind: max, source: "spec LU.2 / magic: n-diff within 15 um of a p-tap (ORFS sky130hd taps at 14)"}
