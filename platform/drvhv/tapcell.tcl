# -distance 2 x latchup.2 (relaxed): OpenROAD puts a tap every `distance` along each row, so
# every n-diffusion lies within latchup.2 of a tap, the library's own rule (runs of cells between
# two taps at most 2 x latchup.2); written by driverows.platform from tech/rules.yaml
tapcell -distance 24.000 -tapcell_master "$::env(TAP_CELL_NAME)" -endcap_master "$::env(TAP_CELL_NAME)"
