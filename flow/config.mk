# ORFS set-up of the conversion logic on sg13g2_stdcell
# logic_flow.sh sets FLOW_ROOT to the project's root.

export DESIGN_NAME = conversion_control
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_ROOT)/rtl/conversion_control.sv
export SDC_FILE           = $(FLOW_ROOT)/flow/conversion_control.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners
# The stock flow repairs only one corner unless it is given both.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.05

# floorplan
# The power ring needs a core of about 100 um, twice what the logic fills.
export DIE_AREA       = 0 0 140 140
export CORE_AREA      = 20 20 120 120
export MAKE_TRACKS    = $(FLOW_ROOT)/flow/tracks.tcl
export IO_CONSTRAINTS = $(FLOW_ROOT)/flow/pins.tcl
export FASTROUTE_TCL  = $(FLOW_ROOT)/flow/fastroute.tcl

# placement
# Ports are not buffered. An output buffer costs a sixth of logic_delay, and a CMP buffer adds
# its delay to every decision (pre_cts.tcl sizes the gates on both).
export PLACE_DENSITY     = 0.60
export DONT_BUFFER_PORTS = 1

# clock tree
# The Liberty fanout limit of 8 binds the clock tree too, so the 52 registers need one root
# and eight leaves. CTS builds them from buffers, and post_cts.tcl swaps each for an inverter.
# The stock argument list is replaced to leave out the dummy loads, which only balance skew.
export CTS_ARGS     = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
                      -distance_between_buffers 100 -buf_list sg13g2_buf_4 -dont_use_dummy_load
export PRE_CTS_TCL  = $(FLOW_ROOT)/flow/pre_cts.tcl
export POST_CTS_TCL = $(FLOW_ROOT)/flow/post_cts.tcl

# Decap cells break the kit's rule M1.b, so rows are filled with fill cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
export OR_SEED   = 7
