# ORFS design config for the acrosync_hv block (the same source the make test
# stage builds with plain OpenROAD Tcl):
#   make -C $FLOW_HOME DESIGN_CONFIG=<repo>/block/orfs.mk
# Results go under <repo>/build/orfs (WORK_HOME).
ACRO_REPO := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
export PLATFORM     = acrosync_hv
export PLATFORM_DIR = $(ACRO_REPO)/platform/acrosync_hv
export DESIGN_NAME  = block
export WORK_HOME   ?= $(ACRO_REPO)/build/orfs
export VERILOG_FILES = $(ACRO_REPO)/block/block.v
export SDC_FILE      = $(ACRO_REPO)/block/block.sdc
# ACRO_HAS_<cell> for every cell of the tt Liberty, ACRO_FLOPS with flip-flops (as flow/block/yosys.tcl)
export VERILOG_DEFINES = $(shell tclsh $(ACRO_REPO)/flow/block/defines.tcl $(ACRO_REPO)/views/acrosync_hv__tt_025C_3v30_lv1v80.lib)
# the buffer-function cells block.v instantiates off the clock (the output
# drivers buf_8, buf_2, inv_4 and the data level shifters lsbuf_1) are kept as
# written: without this ORFS's remove_buffers drops buf_8 (platform keep.tcl,
# PRE_FLOORPLAN_TCL).  Clock sinks and the clock tree's ends stay free: CTS
# must reconnect their CLK pins.
export ACRO_DONT_TOUCH = u_match u_gt u_le *.u_ls
export CORE_UTILIZATION = 35
export SYNTH_HIERARCHICAL = 0
