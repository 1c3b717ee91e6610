# ----------------------------------------------------------------------------------------------
# config.mk: ORFS design configuration of erdon_cal on sky130hd (read by flow/run.sh)
# ----------------------------------------------------------------------------------------------
# ROOT is the repository's root (flow/run.sh exports it).

export DESIGN_NAME     = erdon_cal
export DESIGN_NICKNAME = erdon_cal
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(ROOT)/rtl/erdon_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(ROOT)/flow/erdon_cal.sdc

# A 50 ns clock: map for area, not for the SDC's period read as picoseconds.
export ABC_AREA = 1

# About 50 cells (450 um2): a 40 um square core, about 35 % used with taps and buffers.
export DIE_AREA  = 0 0 50.6 49.68
export CORE_AREA = 5.52 5.44 45.08 44.24
export PLACE_DENSITY = 0.60

# Port buffers: the resizer's own pick is the delay cell clkdlybuf4s50_1 (4 to 6 ns at slow).
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# Repair at both corners of the timing rows, not at typical alone.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1

# conb_1 (the synchroniser's tied input) beside some cells breaks npc.2.
export PRE_RESIZE_TCL                   = $(ROOT)/flow/pad_conb.tcl
export PRE_DETAIL_PLACE_TCL             = $(ROOT)/flow/pad_conb.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(ROOT)/flow/pad_conb.tcl
export PRE_CTS_TCL                      = $(ROOT)/flow/pad_conb.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(ROOT)/flow/pad_conb.tcl
