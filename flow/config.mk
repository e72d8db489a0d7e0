export DESIGN_NAME = vga_control
export PLATFORM = ihp-sg13g2

export PROJECT_FLOW := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(PROJECT_FLOW)/../rtl/vga_control.sv
export SDC_FILE = $(PROJECT_FLOW)/constraint.sdc

export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.7

# the flow repairs both corners that the bench times
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Liberty's fanout limit of 8 holds on the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid
export MAKE_TRACKS = $(PROJECT_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_FLOW)/fastroute.tcl

# Fill only: the platform's decap cells draw Metal1 inside the row, and they
# land after detailed routing, where no check sees them.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
