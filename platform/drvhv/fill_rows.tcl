# Filler before the detailed router (PRE_DETAIL_ROUTE_TCL): every free site of the rows, from
# FILL_CELLS largest first, so the decaps go where they fit and the fill cells elsewhere. A decap
# holds met1 of its own inside the cell (the straps of its gates), so the router has to see it
# as an obstruction; a decap placed after routing (ORFS's fill step) would lie under routed met1.
# Global routing and its timing repairs are done by now; ORFS's fill step after routing then
# finds no free site. The fillers' supply pins join VDD / VSS like every cell's.
log_cmd filler_placement -prefix FILLER_ $::env(FILL_CELLS)
check_placement
source $::env(PLATFORM_DIR)/global_connect.tcl
