export DESIGN_NAME = counter8
export DESIGN_NICKNAME = counter8
export PLATFORM = drvhv
export VERILOG_FILES = $(DRIVEROWS)/block/counter8/counter8.v
export SDC_FILE = $(DRIVEROWS)/block/counter8/counter8.sdc
export CORE_UTILIZATION = 15
export PLACE_DENSITY = 0.45
