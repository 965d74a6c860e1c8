# Controller on sky130hd

export DESIGN_NAME     = vga_ctrl
export DESIGN_NICKNAME = vga_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/vga_ctrl.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/vga_ctrl.sdc

# SystemVerilog through slang
export SYNTH_HDL_FRONTEND = slang

# 2 MHz, given in ps for ABC
export ABC_CLOCK_PERIOD_IN_PS = 500000

# slow and fast corners; flow/power.tcl reads typical for power
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# small floorplan, low utilisation
export CORE_UTILIZATION  = 20
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.45

# repair ports after the tree, hold with a margin
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_ROOT)/flow/post_cts.tcl
export CONTROLLER_SDC         = $(PROJECT_ROOT)/flow/vga_ctrl.sdc

# per-corner slack after routing
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/corners.tcl
