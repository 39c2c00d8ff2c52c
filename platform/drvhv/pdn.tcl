# Power grid of drvhv blocks: met1 follow-pin rails on the cells' own rails (0.48 um on the
# 5.92 um rows), met4 straps, met5 straps on top, connected met1-met4-met5.
source [file join [file dirname [info script]] global_connect.tcl]
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met5}
add_pdn_stripe -grid {grid} -layer {met1} -width {0.48} -followpins
add_pdn_stripe -grid {grid} -layer {met4} -width {1.60} -pitch {28.80} -offset {14.40}
add_pdn_stripe -grid {grid} -layer {met5} -width {1.76} -pitch {29.60} -offset {14.80}
add_pdn_connect -grid {grid} -layers {met1 met4}
add_pdn_connect -grid {grid} -layers {met4 met5}
