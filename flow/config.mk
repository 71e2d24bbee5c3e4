# =============================================================================
# config.mk  Design configuration of the sequencer for the stock ORFS flow
# =============================================================================
# Read by $(FLOW_HOME)/Makefile through DESIGN_CONFIG; flow/flow.sh sets
# MUDEX_ROOT (the project's root) and WORK_HOME (build/flow).

export PLATFORM        = sky130hd
export DESIGN_NAME     = seq
export DESIGN_NICKNAME = seq

export VERILOG_FILES      = $(MUDEX_ROOT)/rtl/seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(MUDEX_ROOT)/flow/seq.sdc
# The 10 MHz clock, for ABC (the SDC's period is in ns, not the ps that ORFS reads)
export ABC_CLOCK_PERIOD_IN_PS = 100000

# Slow and fast corners, which bound the channel's ss 1.71 V, -20..70 C and
# ff 1.89 V, -20..70 C. The flow repairs both; synthesis maps at typical.
KIT_LIB_DIR            = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Port budgets count from the built tree: the SDC is read again after CTS
# (flow/post_cts.tcl), where the timing is repaired instead.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(MUDEX_ROOT)/flow/post_cts.tcl
export MUDEX_SDC              = $(SDC_FILE)
# en gates the clock ahead of the reference register, where report_checks
# -from never ends; flow/report.tcl times the result instead.
export SKIP_REPORT_METRICS    = 1

# A small square die: about 1,100 um2 of cells at 35% utilisation
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

export NUM_CORES = 1
