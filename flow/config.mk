export DESIGN_NAME = ready_counter
export PLATFORM = sky130hd

export VERILOG_FILES = $(COUNTER_ROOT)/rtl/ready_counter.sv
export SDC_FILE = $(COUNTER_SDC)

export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45

# slow and cold at the lowest supply, fast and cold at the highest; both lie outside 0 to 70 C
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# timing is repaired in post_cts.tcl, against the clock tree as built
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(COUNTER_ROOT)/flow/post_cts.tcl

export NUM_CORES = 2
