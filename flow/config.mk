# Row sequencer on sky130hd
export DESIGN_NAME = row_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/row_sequencer.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 10000
# ABC maps the adders, because the kit's full adders in a chain left the start-row sum 0.5 ns of
# slack at the slow corner.
export ADDER_MAP_FILE :=

export CORE_UTILIZATION = 30

# slow and fast corners for repair and the final report
# The slow view is below the lowest logic supply (1.71 V) and above the hottest 85 C, and the fast
# one above the highest (1.89 V) and below -20 C, because the kit has no views at the range's ends.
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# timing repair after the tree, against port budgets taken from it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
export SEQUENCER_SDC = $(SDC_FILE)
