# armet_dec through ORFS on sky130hd, timed at the slow and fast corners
export FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = armet_dec
export DESIGN_NICKNAME = armet_dec
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/armet_dec.sv
export SDC_FILE = $(FLOW_DIR)/armet_dec.sdc
export SYNTH_HDL_FRONTEND = slang

# Slow and fast lie outside ARMET's 1.71-1.89 V and -40..85 C on both sides.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

# The tree is built on the gated clock alone. Left to itself, CTS takes the clock gate for a macro and
# balances the synchroniser's branch against it with a chain of clkbuf_8 that keeps switching in PD
# (11.1 uA at ff, 85 C, 1.89 V, against 0.97 uA without it), so CLK reaches the gate and the two
# synchroniser flops unbuffered.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets gclk
