# ----------------------------------------------------------------------------
# config.mk: ORFS configuration of rtl/hurvo_test.sv on SG13G2's stock cells
# ----------------------------------------------------------------------------
# flow/run.sh runs it with WORK_HOME under build/flow/ and NUM_CORES=1; nothing is written under $FLOW_HOME.

export DESIGN_NAME     = hurvo_test
export DESIGN_NICKNAME = hurvo_test
export PLATFORM        = ihp-sg13g2

export HURVO_FLOW     := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES   = $(HURVO_FLOW)/../rtl/hurvo_test.sv
export SDC_FILE        = $(HURVO_FLOW)/hurvo_test.sdc
# Yosys's built-in slang frontend reads the SystemVerilog as written (logic, always_ff, localparam int, 6'(x) casts).
export SYNTH_HDL_FRONTEND = slang

# Both Liberty corners in every OpenROAD step, so that repair sees setup at slow and hold at fast.
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# A small die: about 40 registers and 150 cells. The platform's core ring needs its 17.5 um margin.
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY   = 0.60

# Liberty's fanout limit of 8 binds the clock tree too: leaf clusters of 8 at most, root buffers every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair margins: hold is repaired 50 ps past zero and setup 50 ps, for the sign-off's fresh extraction.
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Routing tracks on the cells' grid (0.48 um in x, 0.42 um in y on Metal1 to Metal5) and a layer adjustment of 0.3.
export MAKE_TRACKS   = $(HURVO_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(HURVO_FLOW)/fastroute.tcl

# Fillers only: the kit's decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Antenna repair after detailed routing, up to 5 rounds.
export MAX_REPAIR_ANTENNAS_ITER_DRT = 5

# ABC maps for the faster clock (DIV8, 2.8 ns), not the first period it would find in the SDC (CLK50).
export ABC_CLOCK_PERIOD_IN_PS = 2800
