# acrosync_hv -- thick-oxide standard cells for sky130A.
#   make        check tools and PDK_ROOT, build every cell (GDS/.mag in build/)
#   make test   every check: DRC (Magic + KLayout), LVS, post-layout sim at
#               tt/ss, abutment arrays, rule/lint tests, damaged cases, report
# Parallel: make -j$(nproc).  One cell alone: make cell-inv_1 / check-inv_1.
SHELL  := /bin/bash
# ngspice runs its device models on 2 OpenMP threads by default; beside other
# jobs the idle one spins and burns CPU.  Every deck says `set num_threads=1`
# (make -j gives the parallelism; results are the same either way) and
# OpenMP waits passively.
export OMP_NUM_THREADS := 1
export OMP_WAIT_POLICY := passive
CELLS  := tap fill_1 fill_2 decap_4 tieh tiel inv_1 inv_4 buf_2 buf_8 clkbuf_4 nand2_1 nor2_1 lsclk_1 lsbuf_1 spff_se_1 spff_diff_1 slls_1 cssa_1 sync2_1 sync3_1
LIB    := acrosync_hv
B      ?= build
SRC    ?= cells
ROOT   := $(CURDIR)
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC   = magic -dnull -noconsole -rcfile $(MAGICRC)
KIT    := tech/rules.tcl tech/template.tcl tech/kit.tcl
CHECK  := tclsh $(ROOT)/flow/check.tcl
# the kit's sign-off decks: a result is judged again when its deck changes
KDECK   = $(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A_mr.drc
NSETUP  = $(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl
CORNERS := tt ss ff
# cells characterised for Liberty timing/power (the rest: area, pg pins, dont_use)
ARCCELLS  := inv_1 inv_4 buf_2 buf_8 clkbuf_4 nand2_1 nor2_1 lsclk_1 lsbuf_1 spff_se_1 spff_diff_1 slls_1 cssa_1 sync2_1 sync3_1
CHARCELLS := tieh tiel $(ARCCELLS)
libname = $(shell echo 'source tech/corners.tcl; puts [acro::corner $(1) name]' | tclsh)
VIEWS  := views
SHEETS := docs/datasheets
V      := $(B)/views

.PHONY: all env cells test checks damage lint report clean views viewfiles viewcheck xorcheck release unmet-bless
.DELETE_ON_ERROR:

# Bad input stops here, before anything is written under $(B): a tool missing
# from PATH or a PDK_ROOT that holds no sky130A (flow/check.tcl env names the
# fix).  Goals that need neither skip it; a sub-make was checked by its parent.
KITFREE := clean release unmet-bless
ifneq ($(filter-out $(KITFREE),$(or $(MAKECMDGOALS),all)),)
ifeq ($(MAKELEVEL),0)
$(if $(shell command -v tclsh),,$(error tclsh is not on PATH: install Debian's tcl (apt-get install tcl)))
ENVERR := $(shell tclsh flow/check.tcl env 2>&1 >/dev/null)
ifneq ($(.SHELLSTATUS),0)
$(error $(or $(ENVERR),flow/check.tcl env failed))
endif
endif
endif
# make test ignores the knobs that let a bench re-use old waveforms or skip
# corners, steps or the kit set (they serve hand runs of single stages)
ifneq ($(filter test,$(MAKECMDGOALS)),)
unexport NOSIM ENERGY_CORNERS META_STEPS ACRO_BLESS ACRO_XOR_REF ACRO_SPICE_NET ACRO_CHECK_OUT
endif

all: env charlong cells viewfiles

env: $(B)/.env
$(B)/.env: flow/check.tcl
	@mkdir -p $(B)
	@tclsh flow/check.tcl env
	@touch $@

cells: $(foreach c,$(CELLS),$(B)/$(c)/$(LIB)__$(c).gds)

define CELL_RULES
$(B)/$(1)/$(LIB)__$(1).gds: $(SRC)/$(1)/layout.tcl $(KIT) flow/build.tcl | $(B)/.env
	@rm -rf $(B)/$(1) && mkdir -p $(B)/$(1)
	@cd $(B)/$(1) && ACRO_CELLDIR=$(abspath $(SRC)/$(1)) ACRO_OUT=. $(MAGIC) $(ROOT)/flow/build.tcl > build.log 2>&1 \
	  || { grep -A3 "build:" build.log; exit 1; }
	@test -f $$@ || { echo "build of $(1) wrote no GDS (see $(B)/$(1)/build.log)"; exit 1; }
	@echo "built $(1)"

# the cell between two taps: Magic DRC, GDS, LVS and parasitic netlists
$(B)/$(1)/chk/tt_$(1).gds: $(B)/$(1)/$(LIB)__$(1).gds $(B)/tap/$(LIB)__tap.gds flow/assemble.tcl flow/canon.tcl
	@rm -rf $(B)/$(1)/chk && mkdir -p $(B)/$(1)/chk
	@ACRO_BUILD=$(abspath $(B)) ACRO_TOP=tt_$(1) ACRO_OUT=$(abspath $(B)/$(1)/chk) ACRO_ROWS="{tap $(1) tap}" \
	  ACRO_LABEL="0 1" ACRO_DO="drc gds lvs sim" $(MAGIC) $(ROOT)/flow/assemble.tcl > $(B)/$(1)/chk/magic.log 2>&1 \
	  || { tail -5 $(B)/$(1)/chk/magic.log; exit 1; }

$(B)/$(1)/res/magic_drc.res: $(B)/$(1)/chk/tt_$(1).gds flow/check.tcl
	@$(CHECK) magicdrc $(B)/$(1)/chk/tt_$(1).magic_drc $$@
$(B)/$(1)/res/klayout_drc.res: $(B)/$(1)/chk/tt_$(1).gds flow/check.tcl $(KDECK)
	@$(CHECK) klayout $$< tt_$(1) $$@
$(B)/$(1)/res/lvs.res: $(B)/$(1)/chk/tt_$(1).gds $(SRC)/$(1)/$(1).cdl flow/check.tcl $(NSETUP)
	@$(CHECK) lvs $(B)/$(1)/chk/tt_$(1)_flat.lvs.spice tt_$(1)_flat $(SRC)/$(1)/$(1).cdl $(LIB)__$(1) $$@
$(B)/$(1)/res/sim_%.res: $(B)/$(1)/chk/tt_$(1).gds $(SRC)/$(1)/$(1).v flow/sim.tcl tech/corners.tcl
	@ACRO_SRC=$(abspath $(SRC)) tclsh flow/sim.tcl $(1) $$* $(abspath $(B))

# abutment array: three rows (normal, MX, normal), the cell beside itself and every row cell
$(B)/$(1)/arr/arr_$(1).gds: $(foreach c,$(CELLS),$(B)/$(c)/$(LIB)__$(c).gds) flow/assemble.tcl
	@rm -rf $(B)/$(1)/arr && mkdir -p $(B)/$(1)/arr
	@ACRO_BUILD=$(abspath $(B)) ACRO_TOP=arr_$(1) ACRO_OUT=$(abspath $(B)/$(1)/arr) \
	  ACRO_ROWS="$$$$(ACRO_BUILDDIR=$(abspath $(B)) $(CHECK) rows $(1) $(CELLS))" \
	  ACRO_DO="drc gds" $(MAGIC) $(ROOT)/flow/assemble.tcl > $(B)/$(1)/arr/magic.log 2>&1 \
	  || { tail -5 $(B)/$(1)/arr/magic.log; exit 1; }
$(B)/$(1)/res/arr_magic_drc.res: $(B)/$(1)/arr/arr_$(1).gds flow/check.tcl
	@$(CHECK) magicdrc $(B)/$(1)/arr/arr_$(1).magic_drc $$@
$(B)/$(1)/res/arr_klayout_drc.res: $(B)/$(1)/arr/arr_$(1).gds flow/check.tcl $(KDECK)
	@$(CHECK) klayout $$< arr_$(1) $$@

$(B)/$(1)/$(LIB)__$(1).lef: $(B)/$(1)/$(LIB)__$(1).gds $(SRC)/$(1)/cell.tcl flow/lef.tcl
	@ACRO_CELLDIR=$(abspath $(SRC)/$(1)) ACRO_BUILDCELL=$(abspath $(B)/$(1)) $(MAGIC) $(ROOT)/flow/lef.tcl > $(B)/$(1)/lef.log 2>&1 \
	  || { cat $(B)/$(1)/lef.log; exit 1; }
$(B)/$(1)/char/%.data: $(B)/$(1)/chk/tt_$(1).gds $(SRC)/$(1)/cell.tcl flow/char.tcl tech/charspec.tcl tech/corners.tcl
	@ACRO_SRC=$(abspath $(SRC)) ACRO_CHARCELLS="$(CHARCELLS)" ACRO_CHARCORNERS="$(CORNERS)" tclsh flow/char.tcl $(1) $$* $(abspath $(B))
$(B)/$(1)/res/libcheck_%.res: $(B)/$(1)/chk/tt_$(1).gds flow/char.tcl flow/libread.tcl flow/cellinfo.tcl
	@ACRO_SRC=$(abspath $(SRC)) tclsh flow/char.tcl $(1) $$* $(abspath $(B)) check $$(LIBFILE_$$*)
$(V)/datasheets/img/$(1).png: $(B)/$(1)/$(LIB)__$(1).gds flow/picture.py
	@mkdir -p $$(@D) && klayout -zz -r flow/picture.py -rd gds=$$< -rd png=$$@ -rd w=320 > /dev/null
$(V)/datasheets/$(1).md: $(foreach k,$(CORNERS),$(V)/$(LIB)__$(call libname,$(k)).lib) flow/datasheet.tcl flow/libread.tcl $(SRC)/$(1)/$(1).cdl
	@mkdir -p $$(@D) && ACRO_SRC=$(abspath $(SRC)) tclsh flow/datasheet.tcl $(1) $(abspath $(B)) $(V) $$@

RESULTS += $(foreach r,magic_drc klayout_drc lvs sim_tt sim_ss arr_magic_drc arr_klayout_drc,$(B)/$(1)/res/$(r).res)
cell-$(1): $(B)/$(1)/$(LIB)__$(1).gds
check-$(1): $(foreach r,magic_drc klayout_drc lvs sim_tt sim_ss arr_magic_drc arr_klayout_drc,$(B)/$(1)/res/$(r).res)
.PHONY: cell-$(1) check-$(1)
endef
$(foreach c,$(CELLS),$(eval $(call CELL_RULES,$(c))))
# a cell that is not in the library
cell-% check-%:
	@echo "make: unknown cell '$*': the cells are $(CELLS)" >&2; exit 2

checks: $(RESULTS)

# ---------------------------------------------------------------- views
define CORNER_RULES
LIBFILE_$(1) := $(abspath $(VIEWS))/$(LIB)__$(call libname,$(1)).lib
$(V)/$(LIB)__$(call libname,$(1)).lib: $(foreach c,$(CHARCELLS),$(B)/$(c)/char/$(1).data) $(foreach c,$(CELLS),$(B)/$(c)/$(LIB)__$(c).gds) flow/liberty.tcl
	@mkdir -p $(V) && ACRO_SRC=$(abspath $(SRC)) tclsh flow/liberty.tcl $(1) $(abspath $(B)) $$@ $(CELLS)
endef
$(foreach k,$(CORNERS),$(eval $(call CORNER_RULES,$(k))))

VIEWFILES := $(foreach k,$(CORNERS),$(V)/$(LIB)__$(call libname,$(k)).lib) $(V)/$(LIB).lef $(V)/$(LIB).tlef $(V)/$(LIB).v \
	$(foreach c,$(CELLS),$(V)/datasheets/$(c).md $(V)/datasheets/img/$(c).png)

$(V)/$(LIB).lef: $(foreach c,$(CELLS),$(B)/$(c)/$(LIB)__$(c).lef) flow/views.tcl
	@mkdir -p $(V) && tclsh flow/views.tcl lef $(B) $@ $(CELLS)
$(V)/$(LIB).tlef: flow/views.tcl tech/template.tcl
	@mkdir -p $(V) && tclsh flow/views.tcl tlef $@
$(V)/$(LIB).v: $(V)/$(LIB)__$(call libname,tt).lib $(foreach c,$(CELLS),$(SRC)/$(c)/$(c).v) flow/views.tcl flow/libread.tcl
	@ACRO_SRC=$(abspath $(SRC)) tclsh flow/views.tcl verilog $< $@ $(CELLS)

viewfiles: $(VIEWFILES)

# the issues' targets beside our numbers (reports/targets.txt, compared in make test)
$(V)/targets.txt: $(V)/$(LIB)__$(call libname,tt).lib $(V)/$(LIB)__$(call libname,ss).lib \
  $(wildcard reports/energy_tt.txt reports/energy_ss.txt reports/meta.txt) tests/fixtures/paper_table1.txt \
  $(B)/lsbuf_1/res/sim_ss.res $(foreach c,spff_se_1 spff_diff_1 slls_1 cssa_1,$(SRC)/$(c)/$(c).cdl) flow/targets.tcl flow/targets_later.tcl
	@mkdir -p $(V) && tclsh flow/targets.tcl $(abspath $(B)) $(V) reports $@

# the longest characterisations first, so make -j packs the rest around them
CHARLONG := sync3_1 sync2_1 spff_se_1 spff_diff_1 slls_1 cssa_1
charlong: env $(foreach c,$(filter $(CHARCELLS),$(CHARLONG)),$(foreach k,$(CORNERS),$(B)/$(c)/char/$(k).data))
.PHONY: charlong

# no cell of ours is a kit cell: KLayout XOR against every kit standard-cell GDS
$(B)/xor.res: $(foreach c,$(CELLS),$(B)/$(c)/$(LIB)__$(c).gds) flow/xor.py
	@$(CHECK) xor $(abspath $@) $(foreach c,$(CELLS),$(abspath $(B)/$(c)/$(LIB)__$(c).gds))
xorcheck: $(B)/xor.res

# make views: regenerate the committed views from the build
views: viewfiles $(V)/targets.txt
	@mkdir -p $(VIEWS) $(SHEETS)/img
	@cp $(V)/*.lib $(V)/$(LIB).lef $(V)/$(LIB).tlef $(V)/$(LIB).v $(VIEWS)/
	@cp $(V)/targets.txt reports/targets.txt
	@cp $(V)/datasheets/*.md $(SHEETS)/ && cp $(V)/datasheets/img/*.png $(SHEETS)/img/
	@echo "views: written to $(VIEWS)/ and $(SHEETS)/"

# the committed views equal the regenerated ones; LEF pins on their shapes;
# one arc per cell re-simulated off the table grid within 10 %
LIBCHECKS := $(foreach c,$(ARCCELLS),$(foreach k,$(CORNERS),$(B)/$(c)/res/libcheck_$(k).res))
viewcheck: viewfiles $(LIBCHECKS) $(V)/targets.txt
	@tclsh flow/viewcheck.tcl $(B) $(V) $(VIEWS) $(SHEETS) $(CELLS) -- $(LIBCHECKS)

report: checks
	@tclsh flow/check.tcl report $(B) $(CELLS)

lint:
	@ACRO_BUILD=$(abspath $(B)) tclsh tests/run.tcl 1

damage: cells
	@ACRO_BUILD=$(abspath $(B)) ACRO_CELLS="$(CELLS)" tclsh tests/run.tcl 2 3 g

# One make for the cell checks, the view checks, every stage and the XOR, so
# they share the cores (the long macro runs start first); then the damaged
# cases (their own make -j); then the list of unmet figures, computed from all
# of it.  The summary prints when each part ended, and the list comes last.
LONGSTAGES := macro meta
test:
	@mkdir -p $(B); date +%s > $(B)/test.tall
	@$(MAKE) --no-print-directory all
	@rm -rf $(B)/*.count $(B)/cases $(B)/unmet.res; date +%s > $(B)/test.t0
	@$(MAKE) --no-print-directory lint; \
	$(MAKE) --no-print-directory -k $(addprefix stage-,$(filter $(LONGSTAGES),$(STAGES))) report viewcheck \
	  $(addprefix stage-,$(filter-out $(LONGSTAGES),$(STAGES))) xorcheck; \
	$(MAKE) --no-print-directory damage; \
	tclsh flow/unmet.tcl $(B) $(V)/targets.txt $(B)/unmet.txt reports/unmet.txt -- $(CELLS); \
	tclsh flow/check.tcl summary $(B) $(STAGES) -- $(CELLS)

# the list of unmet figures: reports/unmet.txt from the last make test, after review
unmet-bless:
	@test -f $(B)/unmet.txt || { echo "unmet-bless: no $(B)/unmet.txt: run make test first" >&2; exit 2; }
	@mkdir -p reports && cp $(B)/unmet.txt reports/unmet.txt && head -1 reports/unmet.txt

# make release: views, datasheets and reports with a version stamp from git
# in $(B)/release -- refused while reports/unmet.txt holds a row
release:
	@tclsh flow/release.tcl $(abspath $(B))/release

# further stages (bench, block, macro): one fragment each, included here.
# A fragment adds its name to STAGES and defines stage-NAME, which must end
# by writing $(B)/NAME.count (e.g. tclsh flow/check.tcl tally $(B)/NAME.count RES...).
-include $(sort $(wildcard mk/*.mk))

clean:
	rm -rf $(B)
