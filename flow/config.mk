# ---------------------------------------------------------------------------
# config.mk : stock OpenROAD flow settings for the sequencer
# ---------------------------------------------------------------------------
export DESIGN_NAME            = tobkick_ctrl
export DESIGN_NICKNAME        = tobkick_ctrl
export PLATFORM               = sky130hd

export VERILOG_FILES          = $(TOBKICK_FLOW)/rtl/tobkick_ctrl.sv $(TOBKICK_FLOW)/rtl/tobkick_qual.sv
export SYNTH_HDL_FRONTEND     = slang
export SDC_FILE               = $(TOBKICK_FLOW)/tobkick_ctrl.sdc
export TOBKICK_SDC            = $(TOBKICK_FLOW)/tobkick_ctrl.sdc

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------
# Of the kit's views, the flops are slowest at ss, 1.60 V, -40 C and
# fastest at ff, 1.95 V, -40 C.
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES         = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---------------------------------------------------------------------------
# Floorplan and repair
# ---------------------------------------------------------------------------
export CORE_UTILIZATION       = 25
export PLACE_DENSITY          = 0.6
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(TOBKICK_FLOW)/post_cts.tcl
export POST_FINAL_REPORT_TCL  = $(TOBKICK_FLOW)/corner_slack.tcl
