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

# Liberty's fanout limit of 8 holds on the clock tree as well. CTS_ARGS
# replaces the flow's own arguments, so they are repeated here with the dummy
# loads left out. A dummy load's output has no net, which the final extraction
# cannot annotate, and the timing bench stops on it.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
    -distance_between_buffers 100 -dont_use_dummy_load

# tracks on the cells' grid
export MAKE_TRACKS = $(PROJECT_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_FLOW)/fastroute.tcl

# Fill only: the platform's decap cells draw Metal1 inside the row, and they
# land after detailed routing, where no check sees them.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
