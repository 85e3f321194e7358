flow_dir := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
rtl_dir := $(abspath $(flow_dir)/../rtl)

export DESIGN_NAME = txpll_ctrl
export DESIGN_NICKNAME = txpll_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(addprefix $(rtl_dir)/,txpll_ctrl.sv txpll_fb_clock.sv txpll_sync.sv txpll_reset_sync.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(flow_dir)/txpll_ctrl.sdc

# SDC_FILE is unset by the time POST_CTS_TCL runs
export TXPLL_SDC = $(flow_dir)/txpll_ctrl.sdc

# the fastest clock, clk_fb2 at 86 MHz
export ABC_CLOCK_PERIOD_IN_PS = 11628

# ABC's area script, since the speed script left 3.8 ns of setup slack at slow with 2,816 cells
export ABC_AREA = 1

# repair at both Liberty corners, not only the typical one
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# at 40% the detailed router took 347 s against 208 s here
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.5

# Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# port budgets follow the built tree, so timing is repaired after the SDC is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(flow_dir)/post_cts.tcl

# the platform's tracks miss the cells' grid
export MAKE_TRACKS = $(flow_dir)/tracks.tcl
export FASTROUTE_TCL = $(flow_dir)/fastroute.tcl

# no decaps among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 3
