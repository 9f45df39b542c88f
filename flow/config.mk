# Eurilo logic on sky130hd

export DESIGN_NAME     = eurilo_logic
export DESIGN_NICKNAME = eurilo_logic
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(sort $(wildcard $(DESIGN_DIR)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -noabc

# The SDC under a second name, because SDC_FILE is unset after the tree
export SDC_FILE   = $(DESIGN_DIR)/eurilo_logic.sdc
export EURILO_SDC = $(SDC_FILE)

# Slow and fast corners
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement. A site of padding each side of every cell keeps
# neighbours' pins apart, so pin access sees one cell at a time (note on the
# flow's run time).
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Global routing with less of met1
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# Timing repair after the tree, with the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DESIGN_DIR)/post_cts.tcl
export SETUP_SLACK_MARGIN     = 0.05
export HOLD_SLACK_MARGIN      = 0.2
export TNS_END_PERCENT        = 100

# Repair again on the global routes, which cost the pipelined logic up to
# 0.7 ns of setup slack after the tree. On logic that can't close, this
# repair runs for most of an hour (note on the flow's run time).
export SKIP_INCREMENTAL_REPAIR = 0

# Worst slack of each corner for run.py
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/final_report.tcl

export NUM_CORES ?= 4
