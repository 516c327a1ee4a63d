syn_dir := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
kit_lib := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = jamb_tap_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(syn_dir)/../rtl/jamb_tap_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(syn_dir)/jamb_tap_logic.sdc

# kit liberty, mapped at the slow corner and repaired at both extremes
export CORNERS = slow fast
export SLOW_LIB_FILES = $(kit_lib)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(kit_lib)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(kit_lib)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(SLOW_LIB_FILES)

# hold repair aims 50 ps past zero
export HOLD_SLACK_MARGIN = 0.05

# floorplan
# Ports are not buffered, because the buffer on each code output took 0.17 ns of the 1.5 ns
# that code has after the register edge at the slow corner.
export DONT_BUFFER_PORTS = 1
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.5

# clock tree
# The flow's own choice of buf_4 took 0.35 ns from clk_logic to the registers at the slow corner;
# buf_16 at the root and the leaves takes 0.26 ns and leaves the code 80 ps inside its 1.5 ns.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers 100 \
	-sink_clustering_size 8 -root_buf sg13g2_buf_16 -buf_list sg13g2_buf_16

# routing
export MAKE_TRACKS = $(syn_dir)/make_tracks.tcl
export FASTROUTE_TCL = $(syn_dir)/fastroute.tcl
# plain fillers, because the kit's decap cells break the metal1 rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
