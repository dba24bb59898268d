# Stage 'block' (issue 8): a routed block holding every row cell of the
# library, on our SITE, rebuilt from block/block.v at every make test.
#   Yosys (abc -liberty, our tt Liberty) -> OpenROAD (platform/acrosync_hv Tcl:
#   tracks, taps, PDN with the VDDL strap, placement, CTS when there are
#   flip-flops, route, fill) -> Magic merges our cells' GDS -> Magic drc(full),
#   KLayout sky130A_mr.drc, netgen LVS against the routed Verilog + our CDL,
#   OpenSTA with OpenRCX parasitics -> $(B)/block/res/*.res; damaged cases
#   tests/cases/block_*/.
STAGES += block
BLK       := $(B)/block
BLK_LEF   := $(VIEWS)/$(LIB).lef
# the library's row cells: every MACRO of the committed cell LEF
BLK_CELLS  = $(shell sed -n 's/^MACRO $(LIB)__//p' $(BLK_LEF))
BLK_LIB    = $(VIEWS)/$(LIB)__$(call libname,tt).lib
BLK_KITLEF = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
BLK_TLEF  := $(BLK)/sky130_kit_acrosync_site.tlef
BLK_PLAT  := $(wildcard platform/$(LIB)/*.tcl)
BLK_CASES := $(sort $(wildcard tests/cases/block_*))
BLK_RES    = $(foreach r,synth place route magic_drc klayout_drc lvs sta,$(BLK)/res/$(r).res) \
             $(foreach c,$(BLK_CASES),$(BLK)/res/dmg_$(notdir $(c)).res)
BLK_RUN   := tclsh flow/block/res.tcl

.PHONY: stage-block block
block: stage-block
stage-block: $(BLK_RES)
	@tclsh flow/check.tcl tally $(B)/block.count $(BLK_RES)

$(BLK_TLEF): $(VIEWS)/$(LIB).tlef flow/block/techlef.tcl | $(B)/.env
	@tclsh flow/block/techlef.tcl $(BLK_KITLEF) $(VIEWS)/$(LIB).tlef $@

$(BLK)/block_synth.v: block/block.v $(BLK_LIB) flow/block/yosys.tcl flow/block/defines.tcl | $(B)/.env
	@mkdir -p $(BLK)
	@ACRO_LIB=$(abspath $(BLK_LIB)) ACRO_SRC=$(abspath block/block.v) ACRO_OUT=$(abspath $(BLK)) \
	  yosys -q -l $(BLK)/yosys.log -c flow/block/yosys.tcl > /dev/null 2>&1 \
	  || { tail -5 $(BLK)/yosys.log; rm -f $@; exit 1; }
$(BLK)/res/synth.res: $(BLK)/block_synth.v flow/block/res.tcl
	@$(BLK_RUN) synth $(BLK)/synth_stat.txt $(BLK)/synth_flops.txt $@

# place, CTS, route, fill; block.v, block_pg.v, block.spef come with the DEF
$(BLK)/block.def: $(BLK)/block_synth.v $(BLK_TLEF) $(BLK_LEF) $(BLK_LIB) block/block.sdc $(BLK_PLAT) flow/block/openroad.tcl
	@rm -f $@
	@ACRO_ROOT=$(ROOT) ACRO_OUT=$(abspath $(BLK)) ACRO_TECHLEF=$(abspath $(BLK_TLEF)) \
	  ACRO_NETLIST=$(abspath $(BLK)/block_synth.v) openroad -exit -no_init flow/block/openroad.tcl \
	  > $(BLK)/openroad.log 2>&1 || { grep -m3 -i error $(BLK)/openroad.log; rm -f $@; exit 1; }
$(BLK)/res/place.res: $(BLK)/block.def flow/block/res.tcl
	@$(BLK_RUN) place $< $(BLK_LEF) $(BLK)/or_report.txt $@
$(BLK)/res/route.res: $(BLK)/block.def flow/block/res.tcl
	@$(BLK_RUN) route $(BLK)/openroad.log $(BLK)/drt_drc.rpt $@

# the merged GDS from our cells' built GDS
$(BLK)/block.gds: $(BLK)/block.def $(foreach c,$(BLK_CELLS),$(B)/$(c)/$(LIB)__$(c).gds) flow/block/magic.tcl
	@rm -f $@
	@ACRO_DO=merge ACRO_OUT=$(abspath $(BLK)) ACRO_TECHLEF=$(abspath $(BLK_TLEF)) ACRO_DEF=$(abspath $<) \
	  ACRO_GDS="$(foreach c,$(BLK_CELLS),$(abspath $(B)/$(c)/$(LIB)__$(c).gds))" \
	  $(MAGIC) flow/block/magic.tcl > $(BLK)/magic_merge.log 2>&1 || { tail -5 $(BLK)/magic_merge.log; exit 1; }
	@test -f $@ || { echo "block: Magic wrote no merged GDS (see $(BLK)/magic_merge.log)"; exit 1; }
# Magic on the merged GDS alone: extraction for LVS, then drc(full)
$(BLK)/block.lvs.spice: $(BLK)/block.gds flow/block/magic.tcl
	@rm -f $@ $(BLK)/block.magic_drc $(BLK)/*.ext
	@ACRO_DO=check ACRO_OUT=$(abspath $(BLK)) ACRO_GDSIN=$(abspath $<) \
	  $(MAGIC) flow/block/magic.tcl > $(BLK)/magic_check.log 2>&1 || { tail -5 $(BLK)/magic_check.log; exit 1; }
$(BLK)/res/magic_drc.res: $(BLK)/block.lvs.spice flow/check.tcl
	@$(CHECK) magicdrc $(BLK)/block.magic_drc $@
$(BLK)/res/klayout_drc.res: $(BLK)/block.gds flow/check.tcl $(KDECK)
	@$(CHECK) klayout $< block $@

BLK_CDL = $(foreach c,$(BLK_CELLS),$(abspath $(SRC)/$(c)/$(c).cdl))
$(BLK)/res/lvs.res: $(BLK)/block.lvs.spice $(BLK)/block.def $(NSETUP) $(foreach c,$(BLK_CELLS),$(SRC)/$(c)/$(c).cdl) flow/block/lvs.tcl flow/block/res.tcl
	@rm -f $(BLK)/lvs.report
	@ACRO_LAYOUT=$(abspath $<) ACRO_VERILOG=$(abspath $(BLK)/block_pg.v) ACRO_CDL="$(BLK_CDL)" \
	  ACRO_SETUP=$(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl ACRO_REPORT=$(abspath $(BLK)/lvs.report) \
	  netgen -batch source flow/block/lvs.tcl > $(BLK)/lvs.log 2>&1 || true
	@$(BLK_RUN) lvs $(BLK)/lvs.report $@

$(BLK)/res/sta.res: $(BLK)/block.def $(BLK_LIB) block/block.sdc flow/block/sta.tcl flow/block/res.tcl
	@ACRO_LIB=$(abspath $(BLK_LIB)) ACRO_NETLIST=$(abspath $(BLK)/block.v) ACRO_SPEF=$(abspath $(BLK)/block.spef) \
	  ACRO_SDC=$(abspath block/block.sdc) sta -no_init -no_splash -exit flow/block/sta.tcl > $(BLK)/sta.log 2>&1 || true
	@$(BLK_RUN) sta $(BLK)/sta.log $@

# damaged cases: a copy of the routed netlist or of the merged GDS, damaged
$(BLK)/res/dmg_%.res: tests/cases/%/case.tcl $(BLK)/block.lvs.spice $(BLK)/block.def flow/block/res.tcl flow/block/magic.tcl flow/block/lvs.tcl
	@ACRO_CDL="$(BLK_CDL)" $(BLK_RUN) damage tests/cases/$* $(abspath $(BLK)) $@
