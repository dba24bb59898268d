# Stage 'macro' (issue 6): acrosync_x8, the 8-lane 1.8 V -> 3.3 V synchroniser
# bank, tiled from the built cells by flow/macro/x8.tcl (Magic batch).
#   layout   8 rows of tap | sync2_1 | tap (odd rows MX), CLK met2 spine,
#            D/Q on met3, VPWR/VGND met2 straps; no VDDL (the lanes need none)
#   checks   Magic drc(full) and the kit's KLayout deck (zero), latch-up tap
#            distance, netgen LVS against macro/acrosync_x8.cdl; the sync3_1
#            variant (acrosync_x8_s3) through DRC and LVS as well
#   sims     the extracted macro against views/acrosync_x8.v at tt and ss on
#            tests/cases/macro_vectors/vectors.txt -> reports/macro_x8.txt
#   views    Liberty tt/ss/ff (flow/macro/char.tcl, one ngspice session per
#            corner), Verilog, LEF, datasheet + picture: regenerated in
#            $(B)/macro/views and compared byte-equal with the committed ones
#   damaged  tests/cases/macro_*/case.tcl: each must fail LVS and the simulation
#   make macro-views   copy the regenerated views/report over the committed ones
STAGES      += macro
MACRO_CELLS := sync2_1 sync3_1
# the lane cells are built by the per-cell rules (rules here for any not in CELLS)
$(foreach c,$(filter-out $(CELLS),$(MACRO_CELLS)),$(eval $(call CELL_RULES,$(c))))

MAC      := $(B)/macro
MACV     := $(MAC)/views
MAC_TOP  := acrosync_x8
MAC_RUN  := tclsh flow/macro/res.tcl
MAC_DEPS  = $(foreach c,tap fill_1 fill_2 $(1),$(B)/$(c)/$(LIB)__$(c).gds) flow/macro/x8.tcl flow/canon.tcl $(KIT)
MAC_CORN := tt ss ff
MAC_SIMC := tt ss
MAC_VEC  := tests/cases/macro_vectors/vectors.txt
MAC_SEED := 20240606
MAC_NVEC := 201
MAC_CASES := $(patsubst %/case.tcl,%,$(sort $(wildcard tests/cases/macro_*/case.tcl)))
MAC_LIBS := $(foreach k,$(MAC_CORN),$(MAC_TOP)__$(call libname,$(k)).lib)
MAC_VIEWS := $(MAC_LIBS) $(MAC_TOP).v $(MAC_TOP).lef
MAC_RES  := $(foreach r,magic_drc klayout_drc lu lvs s3_magic_drc s3_klayout_drc s3_lvs vectors \
              $(foreach k,$(MAC_SIMC),sim_$(k)) report sta lefpins datasheet picture $(foreach v,$(MAC_VIEWS),view_$(v)),$(MAC)/res/$(r).res) \
            $(foreach c,$(MAC_CASES),$(MAC)/res/dmg_$(notdir $(c))_lvs.res $(MAC)/res/dmg_$(notdir $(c))_sim.res)
MAC_MAGIC = ACRO_BUILD=$(abspath $(B)) $(MAGIC) $(ROOT)/flow/macro/x8.tcl

.PHONY: stage-macro macro macro-views
macro: stage-macro
# `make` builds the macro and its views too (the checks stay in make test)
all: $(addprefix $(MACV)/,$(MAC_VIEWS))
stage-macro: $(MAC_RES)
	@tclsh flow/check.tcl tally $(B)/macro.count $(MAC_RES)

# ---- layouts (GDS, .mag, extraction, LEF, Magic DRC in one Magic run)
$(MAC)/x8/$(MAC_TOP).gds: $(call MAC_DEPS,sync2_1) | $(B)/.env
	@rm -rf $(MAC)/x8 && mkdir -p $(MAC)/x8
	@ACRO_TOP=$(MAC_TOP) ACRO_LANE=sync2_1 ACRO_OUT=$(abspath $(MAC)/x8) ACRO_DO="drc gds lvs sim lef" \
	  $(MAC_MAGIC) > $(MAC)/x8/magic.log 2>&1 || { tail -5 $(MAC)/x8/magic.log; exit 1; }
	@test -f $@ || { echo "macro: no GDS (see $(MAC)/x8/magic.log)"; exit 1; }
$(MAC)/s3/$(MAC_TOP)_s3.gds: $(call MAC_DEPS,sync3_1) | $(B)/.env
	@rm -rf $(MAC)/s3 && mkdir -p $(MAC)/s3
	@ACRO_TOP=$(MAC_TOP)_s3 ACRO_LANE=sync3_1 ACRO_OUT=$(abspath $(MAC)/s3) ACRO_DO="drc gds lvs" \
	  $(MAC_MAGIC) > $(MAC)/s3/magic.log 2>&1 || { tail -5 $(MAC)/s3/magic.log; exit 1; }
	@test -f $@ || { echo "macro: no GDS (see $(MAC)/s3/magic.log)"; exit 1; }

# ---- physical checks
$(MAC)/res/magic_drc.res: $(MAC)/x8/$(MAC_TOP).gds flow/check.tcl
	@$(CHECK) magicdrc $(MAC)/x8/$(MAC_TOP).magic_drc $@
$(MAC)/res/klayout_drc.res: $(MAC)/x8/$(MAC_TOP).gds flow/check.tcl $(KDECK)
	@$(CHECK) klayout $< $(MAC_TOP) $@
$(MAC)/res/lu.res: $(MAC)/x8/$(MAC_TOP).gds flow/macro/lu.py tech/rules.tcl
	@mkdir -p $(@D) && rm -f $@ && klayout -b -r flow/macro/lu.py -rd gds=$< -rd top=$(MAC_TOP) \
	  -rd dist=$$(echo 'source tech/rules.tcl; puts [acro::rule lu_tap_distance]' | tclsh) -rd out=$@ > /dev/null 2>&1; \
	  test -s $@ || echo "FAIL latch-up check wrote nothing" > $@; echo "lu $$(cat $@)"
$(MAC)/res/lvs.res: $(MAC)/x8/$(MAC_TOP).gds $(NSETUP) macro/$(MAC_TOP).cdl $(SRC)/sync2_1/sync2_1.cdl $(SRC)/tap/tap.cdl flow/macro/lvs.tcl flow/macro/res.tcl
	@$(MAC_RUN) lvs $(MAC)/x8/$(MAC_TOP).lvs.spice $(MAC_TOP) $@ macro/$(MAC_TOP).cdl $(SRC)/sync2_1/sync2_1.cdl $(SRC)/tap/tap.cdl
$(MAC)/res/s3_magic_drc.res: $(MAC)/s3/$(MAC_TOP)_s3.gds flow/check.tcl
	@$(CHECK) magicdrc $(MAC)/s3/$(MAC_TOP)_s3.magic_drc $@
$(MAC)/res/s3_klayout_drc.res: $(MAC)/s3/$(MAC_TOP)_s3.gds flow/check.tcl $(KDECK)
	@$(CHECK) klayout $< $(MAC_TOP)_s3 $@
$(MAC)/res/s3_lvs.res: $(MAC)/s3/$(MAC_TOP)_s3.gds $(NSETUP) macro/$(MAC_TOP)_s3.cdl $(SRC)/sync3_1/sync3_1.cdl $(SRC)/tap/tap.cdl flow/macro/lvs.tcl flow/macro/res.tcl
	@$(MAC_RUN) lvs $(MAC)/s3/$(MAC_TOP)_s3.lvs.spice $(MAC_TOP)_s3 $@ macro/$(MAC_TOP)_s3.cdl $(SRC)/sync3_1/sync3_1.cdl $(SRC)/tap/tap.cdl

# ---- post-layout simulation against the Verilog model, and its short report
$(MAC)/res/vectors.res: $(MAC_VEC) flow/macro/vectors.tcl flow/macro/res.tcl
	@mkdir -p $(MAC) && tclsh flow/macro/vectors.tcl $(MAC_SEED) $(MAC_NVEC) > $(MAC)/vectors.txt
	@$(MAC_RUN) same $(MAC_VEC) $(MAC)/vectors.txt $@
$(MAC)/res/sim_%.res: $(MAC)/x8/$(MAC_TOP).gds $(MAC_VEC) $(wildcard $(VIEWS)/$(MAC_TOP).v) flow/macro/sim.tcl tech/corners.tcl
	@tclsh flow/macro/sim.tcl $* $(MAC)/x8/$(MAC_TOP).pex.spice $(MAC_VEC) $(VIEWS)/$(MAC_TOP).v $(MAC)/sim_$* $@
$(MAC)/report.txt: $(foreach k,$(MAC_SIMC),$(MAC)/res/sim_$(k).res) flow/macro/res.tcl
	@$(MAC_RUN) report $@ $(foreach k,$(MAC_SIMC),$(MAC)/sim_$(k)/summary.txt)
$(MAC)/res/report.res: $(MAC)/report.txt $(wildcard reports/macro_x8.txt)
	@$(MAC_RUN) same reports/macro_x8.txt $< $@

# ---- characterisation and views
$(MAC)/char/%.data: $(MAC)/x8/$(MAC_TOP).gds flow/macro/char.tcl tech/charspec.tcl tech/corners.tcl
	@tclsh flow/macro/char.tcl $* $(MAC)/x8/$(MAC_TOP).pex.spice $(MAC)/char $@
define MAC_CORNER_RULES
$(MACV)/$(MAC_TOP)__$(call libname,$(1)).lib: $(MAC)/char/$(1).data $(MAC)/x8/$(MAC_TOP).gds flow/macro/views.tcl
	@mkdir -p $(MACV) && tclsh flow/macro/views.tcl lib $(1) $$< $(MAC)/x8/$(MAC_TOP).pins $$@
endef
$(foreach k,$(MAC_CORN),$(eval $(call MAC_CORNER_RULES,$(k))))
$(MACV)/$(MAC_TOP).v: $(MAC)/char/tt.data flow/macro/views.tcl
	@mkdir -p $(MACV) && tclsh flow/macro/views.tcl verilog $< $@
$(MACV)/$(MAC_TOP).lef: $(MAC)/x8/$(MAC_TOP).gds flow/macro/views.tcl
	@mkdir -p $(MACV) && tclsh flow/macro/views.tcl lef $(MAC)/x8/$(MAC_TOP).lef $@
$(MACV)/$(MAC_TOP).png: $(MAC)/x8/$(MAC_TOP).gds flow/macro/picture.py
	@mkdir -p $(MACV) && klayout -zz -r flow/macro/picture.py -rd gds=$< -rd png=$@ -rd w=640 > /dev/null
$(MACV)/$(MAC_TOP).md: $(foreach k,$(MAC_CORN),$(MAC)/char/$(k).data) $(MAC)/report.txt $(MAC)/x8/$(MAC_TOP).gds \
                       $(foreach r,lu magic_drc klayout_drc lvs s3_magic_drc s3_klayout_drc s3_lvs,$(MAC)/res/$(r).res) \
                       flow/macro/views.tcl flow/macro/datasheet.tcl $(VIEWS)/$(LIB)__$(call libname,tt).lib
	@mkdir -p $(MACV) && tclsh flow/macro/views.tcl datasheet $(abspath $(MAC)) $(VIEWS)/$(LIB)__$(call libname,tt).lib $@

define MAC_VIEW_RES
$(MAC)/res/view_$(1).res: $(MACV)/$(1) $(wildcard $(VIEWS)/$(1)) flow/macro/res.tcl
	@$$(MAC_RUN) same $(VIEWS)/$(1) $$< $$@
endef
$(foreach v,$(MAC_VIEWS),$(eval $(call MAC_VIEW_RES,$(v))))
$(MAC)/res/datasheet.res: $(MACV)/$(MAC_TOP).md $(wildcard $(SHEETS)/$(MAC_TOP).md)
	@$(MAC_RUN) same $(SHEETS)/$(MAC_TOP).md $< $@
$(MAC)/res/picture.res: $(MACV)/$(MAC_TOP).png $(wildcard $(SHEETS)/img/$(MAC_TOP).png)
	@$(MAC_RUN) same $(SHEETS)/img/$(MAC_TOP).png $< $@
$(MAC)/res/lefpins.res: $(MAC)/x8/$(MAC_TOP).gds $(wildcard $(VIEWS)/$(MAC_TOP).lef) flow/macro/res.tcl
	@$(MAC_RUN) lefpins $(VIEWS)/$(MAC_TOP).lef $(MAC)/x8/$(MAC_TOP).pins $@
$(MAC)/res/sta.res: $(wildcard $(VIEWS)/$(MAC_TOP)__$(call libname,tt).lib) flow/macro/res.tcl
	@$(MAC_RUN) sta $(VIEWS)/$(MAC_TOP)__$(call libname,tt).lib $(VIEWS)/$(MAC_TOP).lef $@

# ---- damaged copies: each must fail LVS and the simulation
define MAC_DMG_RULES
$(MAC)/res/dmg_$(notdir $(1))_lvs.res $(MAC)/res/dmg_$(notdir $(1))_sim.res &: $(1)/case.tcl $(MAC)/x8/$(MAC_TOP).gds \
    $(SRC)/sync2_1/layout.tcl $(wildcard $(VIEWS)/$(MAC_TOP).v) flow/macro/damage.tcl flow/macro/sim.tcl flow/macro/res.tcl
	@tclsh flow/macro/damage.tcl $(1) $(abspath $(B)) $(abspath $(MAC)) > $(MAC)/dmg_$(notdir $(1)).log 2>&1 || { tail -3 $(MAC)/dmg_$(notdir $(1)).log; true; }
	@cat $(MAC)/res/dmg_$(notdir $(1))_lvs.res $(MAC)/res/dmg_$(notdir $(1))_sim.res 2>/dev/null || true
endef
$(foreach c,$(MAC_CASES),$(eval $(call MAC_DMG_RULES,$(c))))

# copy the regenerated views, datasheet, picture and report over the committed ones
macro-views: $(addprefix $(MACV)/,$(MAC_VIEWS) $(MAC_TOP).md $(MAC_TOP).png) $(MAC)/report.txt
	@mkdir -p $(VIEWS) $(SHEETS)/img reports
	@cp $(addprefix $(MACV)/,$(MAC_VIEWS)) $(VIEWS)/
	@cp $(MACV)/$(MAC_TOP).md $(SHEETS)/ && cp $(MACV)/$(MAC_TOP).png $(SHEETS)/img/
	@cp $(MAC)/report.txt reports/macro_x8.txt
	@echo "macro: views/, $(SHEETS)/ and reports/macro_x8.txt written from $(MAC)"
