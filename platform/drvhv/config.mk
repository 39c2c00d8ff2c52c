# drvhv: our own OpenROAD-flow-scripts platform for DRVHV_SKY130A (g5v0d10v5 cells, 3.3 V).
# Used with PLATFORM_DIR set to this folder and the flow run from $FLOW_HOME; DRIVEROWS is the
# repository root. drvhv.tlef, make_tracks.tcl and tapcell.tcl are written by
# `python -m driverows.platform` from the rule table; the cell LEF/GDS/Liberty are the
# library's own views (build/ holds what is rebuilt from source).
export PROCESS = 130

export TECH_LEF = $(PLATFORM_DIR)/drvhv.tlef
export SC_LEF = $(DRIVEROWS)/build/platform/drvhv_cells.lef
export LIB_FILES = $(DRIVEROWS)/lib/drvhv__tt_025C_3v30.lib $(ADDITIONAL_LIBS)
# OpenROAD's steps time the block at tt and at ff, the fast corner where the sign-off judges hold
# (the same files with the corner's name), so the repairs see the shortest paths; synthesis
# reads LIB_FILES
export CORNERS = tt ff
export TT_LIB_FILES = $(LIB_FILES)
export FF_LIB_FILES = $(subst tt_025C_3v30,ff_n40C_3v30,$(LIB_FILES))
export GDS_FILES = $(sort $(wildcard $(DRIVEROWS)/build/gds/drvhv_*.gds)) $(ADDITIONAL_GDS)

# physical-only cells are placed by their own steps, never by synthesis or resizing
# (and the level shifters, the Schmitt input and the tri-state drivers: instantiated by name where
# they are meant, never taken for a buffer or an inverter)
# (and the clock-tree cells: CTS takes them from CTS_BUF_LIST, logic never; and the delay cell, for
# hold fixing by hand or ECO: the port buffering took it for the smallest buffer)
export DONT_USE_CELLS = drvhv_tap drvhv_fill_1 drvhv_fill_2 drvhv_fill_4 drvhv_decap_4 drvhv_decap_8 \
	drvhv_lsup_1 drvhv_lsup_4 drvhv_lsdn_1 drvhv_lsdn_4 drvhv_schmitt_1 drvhv_einvp_1 drvhv_ebufn_2 \
	drvhv_clkbuf_1 drvhv_clkbuf_2 drvhv_clkbuf_4 drvhv_clkbuf_8 drvhv_clkbuf_16 \
	drvhv_clkinv_1 drvhv_clkinv_2 drvhv_clkinv_4 drvhv_clkinv_8 drvhv_clkinv_16 drvhv_dlygate4
# hold repair with the delay cell after clock tree synthesis (hold_repair.tcl): ORFS's own repairs
# (setup and hold in one call, with the buffers of OpenROAD's list, which the delay cell, dont_use
# in its Liberty, is not in) are kept off hold by a margin below any slack
export HOLD_SLACK_MARGIN ?= -100
export POST_CTS_TCL ?= $(PLATFORM_DIR)/hold_repair.tcl
export HOLD_REPAIR_CELL = drvhv_dlygate4
export HOLD_REPAIR_MARGIN ?= 0.1
# the clock tree: balanced buffers (rise and fall within 5 % at 0.2 ns, 20 fF x drive)
export CTS_BUF_LIST = drvhv_clkbuf_2 drvhv_clkbuf_4 drvhv_clkbuf_8 drvhv_clkbuf_16
export CTS_BUF_CELL = drvhv_clkbuf_4
# filler, largest first: decaps where they fit, fill cells elsewhere. Placed before the detailed
# router (fill_rows.tcl): a decap's own met1 must be routed around (after routing it would lie
# under routed met1: LVS caught the shorts)
export FILL_CELLS = drvhv_decap_8 drvhv_decap_4 drvhv_fill_4 drvhv_fill_2 drvhv_fill_1
export PRE_DETAIL_ROUTE_TCL ?= $(PLATFORM_DIR)/fill_rows.tcl

export TIEHI_CELL_AND_PORT = drvhv_tiehi HI
export TIELO_CELL_AND_PORT = drvhv_tielo LO
export MIN_BUF_CELL_AND_PORTS = drvhv_buf_2 A X
export ABC_DRIVER_CELL = drvhv_buf_2
export ABC_LOAD_IN_FF = 10
export LATCH_MAP_FILE = $(PLATFORM_DIR)/cells_latch.v
export CLKGATE_MAP_FILE = $(PLATFORM_DIR)/cells_clkgate.v
export ADDER_MAP_FILE ?= $(PLATFORM_DIR)/cells_adders.v

export PLACE_SITE = drvhv_site
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export TAP_CELL_NAME = drvhv_tap
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl
export MAKE_TRACKS = $(PLATFORM_DIR)/make_tracks.tcl

# the detailed router's seed: ORFS passes OR_SEED (its only seed) as `detailed_route -or_seed`
# and omits it when unset, leaving the run to the tool's default; fixed here so a rerun routes
# the same (at 42, gcd's detailed route gave the same DEF as the default, -1)
export OR_SEED ?= 42

export PLACE_DENSITY ?= 0.50
export MIN_ROUTING_LAYER ?= met1
export MIN_CLK_ROUTING_LAYER ?= met3
export MAX_ROUTING_LAYER ?= met4
export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl
export SET_RC_TCL = $(PLATFORM_DIR)/setRC.tcl

export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/drvhv.lyt

export PWR_NETS_VOLTAGES ?= VDD 3.3
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= met1

# OpenRCX extraction of the routed block with the kit's rules for this metal stack (used where it
# lies under $PDK_ROOT; the calibre-derived set: the spef_extractor set gives about half the
# capacitance): 6_final.spef, read by checks/block.py for timing with parasitics
export RCX_RULES ?= $(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.nom.calibre
