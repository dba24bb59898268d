# ORFS platform: acrosync_hv, thick-oxide standard cells for sky130A on their
# own 0.48 x 4.07 um SITE.  Kept in the acrosync_hv repository; run ORFS with
#   make -C $FLOW_HOME PLATFORM_DIR=<repo>/platform/acrosync_hv DESIGN_CONFIG=...
# (block/orfs.mk is a design config).  Reads our views where they lie
# (<repo>/views), the cells' GDS from the build (run `make` in the repo
# first) and the kit's files where they lie ($PDK_ROOT, $FLOW_HOME).
export PROCESS = 130
export ACRO_ROOT  ?= $(abspath $(PLATFORM_DIR)/../..)
export ACRO_BUILD ?= $(ACRO_ROOT)/build
ACRO_VIEWS := $(ACRO_ROOT)/views
ACRO_LIB   := acrosync_hv
ACRO_CELLS := $(shell sed -n 's/^MACRO $(ACRO_LIB)__//p' $(ACRO_VIEWS)/$(ACRO_LIB).lef)

#-----------------------------------------------------
# Tech/Libs
#-----------------------------------------------------
# ORFS reads one technology LEF: the kit's sky130_fd_sc_hd tech LEF with our
# SITE added, written under the build folder with a name unlike ours.
ACRO_KIT_TLEF := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
export TECH_LEF := $(ACRO_BUILD)/platform/sky130_kit_acrosync_site.tlef
ACRO_TLEF_OK := $(shell tclsh $(ACRO_ROOT)/flow/block/techlef.tcl $(ACRO_KIT_TLEF) $(ACRO_VIEWS)/$(ACRO_LIB).tlef $(TECH_LEF) && echo ok)
ifneq ($(ACRO_TLEF_OK),ok)
  $(error acrosync_hv: could not write $(TECH_LEF) (PDK_ROOT=$(PDK_ROOT)))
endif
export SC_LEF    = $(ACRO_VIEWS)/$(ACRO_LIB).lef
export LIB_FILES = $(ACRO_VIEWS)/$(ACRO_LIB)__tt_025C_3v30_lv1v80.lib $(ADDITIONAL_LIBS)
export GDS_FILES = $(foreach c,$(ACRO_CELLS),$(ACRO_BUILD)/$(c)/$(ACRO_LIB)__$(c).gds) $(ADDITIONAL_GDS)
export CDL_FILES = $(foreach c,$(ACRO_CELLS),$(ACRO_ROOT)/cells/$(c)/$(c).cdl)

# physical cells, and the level shifters (a buffer function with a 1.8 V
# input: instantiate them, never let a tool pick them)
export DONT_USE_CELLS += $(ACRO_LIB)__tap $(ACRO_LIB)__fill_1 $(ACRO_LIB)__fill_2 $(ACRO_LIB)__decap_4 \
    $(ACRO_LIB)__lsbuf_1 $(ACRO_LIB)__lsclk_1
export FILL_CELLS ?= $(ACRO_LIB)__decap_4 $(ACRO_LIB)__fill_2 $(ACRO_LIB)__fill_1

#-----------------------------------------------------
# Yosys
#-----------------------------------------------------
export TIEHI_CELL_AND_PORT = $(ACRO_LIB)__tieh HI
export TIELO_CELL_AND_PORT = $(ACRO_LIB)__tiel LO
export MIN_BUF_CELL_AND_PORTS = $(ACRO_LIB)__buf_2 A X
export ABC_DRIVER_CELL = $(ACRO_LIB)__buf_2
export ABC_LOAD_IN_FF = 5
# no latch, clock-gate or adder cells in the library
export LATCH_MAP_FILE =
export CLKGATE_MAP_FILE =
export ADDER_MAP_FILE =

#-----------------------------------------------------
# Floorplan
#-----------------------------------------------------
export PLACE_SITE = acrosync_hv_site
export MAKE_TRACKS = $(PLATFORM_DIR)/make_tracks.tcl
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
# instances named by ACRO_DONT_TOUCH (glob patterns, set by the design
# config) are dont_touch before ORFS's remove_buffers / resizing
export ACRO_DONT_TOUCH ?=
export PRE_FLOORPLAN_TCL ?= $(PLATFORM_DIR)/keep.tcl
export TAP_CELL_NAME = $(ACRO_LIB)__tap
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl
# the PDN ring and the IO pins need a die margin of at least 16 sites x 2 rows
export CORE_MARGIN ?= 8.14

#-----------------------------------------------------
# Place / CTS
#-----------------------------------------------------
export PLACE_DENSITY ?= 0.55
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT ?= 1
# the level shifters (8-9 um) must fit between taps 12 um apart: no detail padding
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT ?= 0
export CTS_BUF_LIST ?= $(ACRO_LIB)__clkbuf_4
export CTS_BUF_CELL ?= $(ACRO_LIB)__clkbuf_4

#-----------------------------------------------------
# Route
#-----------------------------------------------------
export MIN_ROUTING_LAYER ?= met1
export MIN_CLK_ROUTING_LAYER ?= met1
export MAX_ROUTING_LAYER ?= met4
export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl
# VDDL: a via2 from the met3 strap onto every VDDL pin, after the last move
export PRE_DETAIL_ROUTE_TCL ?= $(PLATFORM_DIR)/vddl.tcl

#-----------------------------------------------------
# Extraction, GDS (the ORFS sky130hd files: same metal stack and layers)
#-----------------------------------------------------
export RCX_RULES = $(FLOW_HOME)/platforms/sky130hd/rcx_patterns.rules
export KLAYOUT_TECH_FILE = $(FLOW_HOME)/platforms/sky130hd/sky130hd.lyt
export PWR_NETS_VOLTAGES ?= VPWR 3.3 VDDL 1.8
export GND_NETS_VOLTAGES ?= VGND 0.0
export IR_DROP_LAYER ?= met1
