# Stage 'orfs' (issue 8): OpenROAD-flow-scripts itself on our platform
# folder.  `make -C $FLOW_HOME DESIGN_CONFIG=block/orfs.mk` (PLATFORM_DIR =
# platform/acrosync_hv, WORK_HOME = $(B)/orfs, the platform's tech LEF under
# $(B)/platform), from a clean WORK_HOME, then (flow/orfs.tcl, check.tcl):
#   flow       6_final.gds, 6_final.odb, 6_final.def written; def2stream
#              found every LEF cell's GDS (our built GDS) and no orphan
#   route      zero detailed-route violations (log and 5_route_drc.rpt)
#   drc        the kit's sky130A_mr.drc (feol beol offgrid) on 6_final.gds: zero
#   drc_pins   the same on a copy with every pin shape (x/16, written by ORFS
#              alone) also on its drawing layer (x/20): zero
#   cells      every row cell of the library (every MACRO of the LEF, and every
#              cell of the synthesised netlist) in 6_final.def
# Damaged cases tests/cases/orfs_*/case.tcl (a met1 sliver in a copy of the
# GDS, buf_8 resized away in a copy of the DEF, a route log with violations)
# must fail.  $(B)/orfs/res/*.res.
STAGES    += orfs
OR        := $(B)/orfs
OR_CFG    := block/orfs.mk
OR_CASES  := $(sort $(wildcard tests/cases/orfs_*))
OR_RES     = $(foreach r,flow route drc drc_pins cells,$(OR)/res/$(r).res) \
             $(foreach c,$(OR_CASES),$(OR)/res/dmg_$(notdir $(c)).res)
OR_FINAL  := $(OR)/results/$(LIB)/block/base
OR_DEPS    = mk/orfs.mk $(OR_CFG) block/block.v block/block.sdc platform/$(LIB)/config.mk $(wildcard platform/$(LIB)/*.tcl) \
             $(VIEWS)/$(LIB).lef $(VIEWS)/$(LIB).tlef $(VIEWS)/$(LIB)__$(call libname,tt).lib \
             flow/block/techlef.tcl flow/block/defines.tcl $(foreach c,$(CELLS),$(B)/$(c)/$(LIB)__$(c).gds)
# ORFS's threads (NUM_CORES): one, as every job of make -j; two threads on a
# busy pair of cores cost ~10 % more CPU for little wall time
OR_CORES  ?= 1

.PHONY: stage-orfs orfs
orfs: stage-orfs
stage-orfs: $(OR_RES)
	@tclsh flow/check.tcl tally $(B)/orfs.count $(OR_RES)

# one clean ORFS run; its outcome is judged by the result files, not its exit
# code (a sub-make without our make's flags and variables)
$(OR)/orfs.done: $(OR_DEPS) | $(B)/.env
	@rm -rf $(OR)/logs $(OR)/results $(OR)/objects $(OR)/reports $(OR)/res $@ && mkdir -p $(OR)
	@test -f "$(FLOW_HOME)/Makefile" || { echo "orfs: FLOW_HOME must point at ORFS's flow folder"; exit 1; }
	@env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u MAKEOVERRIDES $(MAKE) -C $(FLOW_HOME) \
	  DESIGN_CONFIG=$(abspath $(OR_CFG)) WORK_HOME=$(abspath $(OR)) ACRO_BUILD=$(abspath $(B)) \
	  NUM_CORES=$(OR_CORES) > $(OR)/orfs.log 2>&1 || echo "orfs: ORFS stopped (see $(OR)/orfs.log)"
	@touch $@

$(OR)/res/flow.res: $(OR)/orfs.done flow/orfs.tcl
	@tclsh flow/orfs.tcl flow $(abspath $(OR)) $(OR)/orfs.log $@
$(OR)/res/route.res: $(OR)/orfs.done flow/orfs.tcl
	@tclsh flow/orfs.tcl route $(abspath $(OR)) $@
$(OR)/res/cells.res: $(OR)/orfs.done flow/orfs.tcl
	@tclsh flow/orfs.tcl cells $(abspath $(OR)) $(VIEWS)/$(LIB).lef $@
$(OR)/res/drc.res: $(OR)/orfs.done flow/check.tcl $(KDECK)
	@$(CHECK) klayout $(OR_FINAL)/6_final.gds block $@
$(OR)/res/drc_pins.res: $(OR)/orfs.done flow/orfs.tcl flow/orfs_pins.py flow/check.tcl $(KDECK)
	@tclsh flow/orfs.tcl drcpins $(abspath $(OR_FINAL)/6_final.gds) $(abspath $(OR)/pins/6_final_pins.gds) $@
$(OR)/res/dmg_%.res: tests/cases/%/case.tcl $(OR)/orfs.done flow/orfs.tcl flow/orfs_pins.py flow/check.tcl
	@tclsh flow/orfs.tcl damage tests/cases/$* $(abspath $(OR)) $(VIEWS)/$(LIB).lef $(abspath $(OR)/damage/$*) $@
