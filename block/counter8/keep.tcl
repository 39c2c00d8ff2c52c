# The instantiated cells (keep_*) must survive buffer removal and resizing: each one is there
# to put a library cell in the routed block (see counter8.v). Their supply pins are connected
# first: global_connect skips dont_touch instances.
source $::env(PLATFORM_DIR)/global_connect.tcl
set_dont_touch [get_cells -hierarchical *keep_*]
