COUNTER_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
COUNTER_ROOT := $(abspath $(COUNTER_FLOW)/..)
PDK_ROOT ?= /opt/pdk
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = counter
export DESIGN_NICKNAME = counter
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(COUNTER_ROOT)/rtl/counter.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(COUNTER_FLOW)/constraint.sdc
export COUNTER_SDC = $(COUNTER_FLOW)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 31250

# the kit's own liberty at every step
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# each ripple stage takes its toggle and the next stage's clock from its own q_n; stage 0 is
# moved to the q-only flip-flop after synthesis
export DONT_USE_CELLS += sg13g2_dfrbpq_1 sg13g2_dfrbpq_2
export POST_SYNTH_TCL = $(COUNTER_FLOW)/post_synth.tcl

# a buffer on a code output would switch with every count
export DONT_BUFFER_PORTS = 1

export CORE_UTILIZATION = 40
export CORE_MARGIN = 2
export PDN_TCL = $(COUNTER_FLOW)/pdn.tcl
export PLACE_DENSITY = 0.60

export MAKE_TRACKS = $(COUNTER_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(COUNTER_FLOW)/fastroute.tcl

# the ripple clocks are created once the tree is built, then timing is repaired
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(COUNTER_FLOW)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# a block this small needs neither routability nor timing loops in global placement
export GPL_ROUTABILITY_DRIVEN = 0
export GPL_TIMING_DRIVEN = 0
