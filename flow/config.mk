export DESIGN_NAME = dacyc_ctrl
export PLATFORM = sky130hd

DACYC_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export VERILOG_FILES = $(DACYC_ROOT)/logic/dacyc_ctrl.sv
export SDC_FILE = $(DACYC_ROOT)/flow/dacyc_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# abc takes picoseconds, and the flow would otherwise hand it the SDC's period in ns
export ABC_CLOCK_PERIOD_IN_PS = 166667

# floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# left to itself, buffer_ports picks clkdlybuf4s15_1, a delay cell that took 0.66 ns of
# the 3 ns output budget at the slow corner, where buf_2 takes 0.34 ns
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# the nearest views to the converter's ss (-40 C, 1.7 V) and ff (85 C, 1.9 V) corners,
# each with its supply a little further out
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# timing is repaired once the tree is built, because the output budgets count the tree,
# by a hook that flow/run.sh writes and that reads the SDC again with propagated clocks
# SDC_FILE is unset by the time the hook runs, so it takes the path under another name
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(WORK_HOME)/post_cts.tcl
export DACYC_SDC_FILE = $(SDC_FILE)
