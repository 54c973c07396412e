FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = dq_slice
export PLATFORM = sky130hd
export VERILOG_FILES = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/dq_slice.sdc
export FLOW_SDC = $(SDC_FILE)
# abc maps with the typical library, about twice as fast as the slow corner
export ABC_CLOCK_PERIOD_IN_PS = 3000

# the platform's full-adder cells make slow ripple chains of the popcounts
export ADDER_MAP_FILE =

export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

export CORE_UTILIZATION = 30
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4

# after the tree is built the hook reads the sdc again and repairs timing
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/flow.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/flow.tcl
