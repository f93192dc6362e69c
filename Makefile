# octim_sc18: one entry point. `make` builds every view; `make check` runs every test.
# Everything generated goes to build/. Safe with -j: every target writes only its own files.
# every recipe line runs in bash through checks/timed.sh, which logs its CPU and wall time per
# target to build/times/log (checks/runtime.tcl: time per stage)
SHELL   := $(CURDIR)/checks/timed.sh
export OCTIM_TARGET = $@
export OCTIM_TIMES := $(CURDIR)/build/times
$(shell mkdir -p build/times)
B       := build
R       := $(B)/res
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC   := magic -dnull -noconsole -rcfile $(MAGICRC)
ENV     := OCTIM_ROOT=$(CURDIR)

PCELL_SRC  := pcells/pcells.tcl pcells/rules.tcl pcells/magic_util.tcl
PCELL_CASES := $(basename $(notdir $(wildcard tests/cases/pcells/[0-9]*.tcl)))
PCELL_BAD  := $(wildcard tests/cases/pcells_bad/*.tcl)
SYMBOLS    := $(wildcard pcells/symbols/*.sym)

CELLS      := $(notdir $(wildcard cells/octim_sc18__*))
# the list of cells as a file, rewritten only when the list changes: the library-wide steps depend
# on it, so a cell added or removed remakes the views, the array and the blocks
CELL_LIST  := $(B)/cell_list
$(shell mkdir -p $(B); echo "$(CELLS)" | cmp -s - $(CELL_LIST) || echo "$(CELLS)" > $(CELL_LIST))
CELL_SRC   := cells/implant_edges.py $(PCELL_SRC) $(filter-out pcells/pcells.tcl pcells/rules.tcl pcells/magic_util.tcl,$(wildcard pcells/*.tcl)) template/template.tcl cells/build.tcl cells/octim_sc18__tap_1/octim_sc18__tap_1.tcl

# `make` alone builds every view (the first rule below is a helper, not the default)
.DEFAULT_GOAL := all

# a committed file a result reads: the file itself, or (when it is missing) a phony target so the
# result is remade and reports the missing file as a FAIL instead of make stopping
committed = $(if $(wildcard $(1)),$(1),MISSING_COMMITTED_FILE)
.PHONY: MISSING_COMMITTED_FILE
MISSING_COMMITTED_FILE:

.PHONY: release compare all check check-pcells check-cells check-views check-block block tools template pcells cells views datasheets clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:
.SECONDARY:

# the datasheets read the committed lib/, so they run after `views` has refreshed it
all: template pcells cells views
	@$(MAKE) --no-print-directory datasheets

tools: $(B)/tools.ok
$(B)/tools.ok: checks/tools.sh
	@mkdir -p $(B)
	@./checks/tools.sh
	@touch $@

# ---- template ------------------------------------------------------------------------
template: template/octim_sc18_site.lef
template/octim_sc18_site.lef: template/template.tcl
	tclsh template/template.tcl $@

# ---- PCell sweep -----------------------------------------------------------------------
pcells: $(foreach c,$(PCELL_CASES),$(B)/pcells/$(c)/done)

# draw one case: layout, Magic full DRC count, LVS extraction, GDS (a failed draw leaves no GDS)
$(B)/pcells/%/done: tests/cases/pcells/%.tcl checks/pcells/draw_case.tcl $(PCELL_SRC) | $(B)/tools.ok
	@rm -rf $(@D); mkdir -p $(@D)
	@echo "pcell  $*"
	@$(ENV) OCTIM_CASE=$< OCTIM_OUT=$(@D) $(MAGIC) checks/pcells/draw_case.tcl > $(@D)/magic.log 2>&1 || true
	@touch $@

$(R)/pcells/%.magic_drc.res: $(B)/pcells/%/done checks/drc/magic_res.sh
	@mkdir -p $(@D)
	@./checks/drc/magic_res.sh $(B)/pcells/$*/drc_magic.txt pcell/$* > $@

# the kit's KLayout deck on every case in one run (checks/drc/klayout_batch.sh: one start-up of the
# deck for all; the same result line per case as checks/drc/klayout.sh gives one layout)
KL_BATCH := checks/drc/klayout_batch.sh checks/drc/klayout_batch.py checks/drc/klayout_split.py
$(foreach c,$(PCELL_CASES),$(R)/pcells/$(c).klayout_drc.res) &: $(foreach c,$(PCELL_CASES),$(B)/pcells/$(c)/done) $(KL_BATCH)
	@mkdir -p $(R)/pcells
	@./checks/drc/klayout_batch.sh $(B)/pcells/klayout_batch $(foreach c,$(PCELL_CASES),pcell/$(c) $(B)/pcells/$(c)/case_$(c).gds case_$(c) $(R)/pcells/$(c).klayout_drc.res)

$(R)/pcells/%.lvs.res: $(B)/pcells/%/done checks/lvs/lvs.sh checks/lvs/lvs_judge.py checks/lvs/mksch.tcl $(SYMBOLS)
	@mkdir -p $(@D) $(B)/pcells/$*/lvs
	@tclsh checks/lvs/mksch.tcl tests/cases/pcells/$*.tcl $(B)/pcells/$*/lvs/case_$*.sch
	@./checks/lvs/lvs.sh $(B)/pcells/$*/case_$*.spice $(B)/pcells/$*/lvs/case_$*.sch case_$* $(B)/pcells/$*/lvs \
	  | sed 's#^\(PASS\|FAIL\) lvs case_$*#\1 lvs pcell/$*#' > $@

$(R)/pcells/bad_params.res: checks/pcells/bad_params.tcl $(PCELL_SRC) $(PCELL_BAD) | $(B)/tools.ok
	@mkdir -p $(@D)
	@$(ENV) OCTIM_OUT=$(@D) $(MAGIC) checks/pcells/bad_params.tcl > $(B)/bad_params.log 2>&1 || \
	  echo "FAIL pcell_badparam runner: magic failed, see $(B)/bad_params.log" > $@

$(R)/rules_vs_kit.res: checks/rules_vs_kit.tcl pcells/rules.tcl
	@mkdir -p $(@D)
	@tclsh checks/rules_vs_kit.tcl > $@

$(R)/template.res: checks/template_check.tcl template/template.tcl template/octim_sc18_site.lef
	@mkdir -p $(@D)
	@tclsh checks/template_check.tcl > $@

# the PCells refuse to draw without the kit's technology (Magic started with an empty rcfile)
$(R)/pcells/no_tech.res: checks/pcells/no_tech.tcl $(PCELL_SRC) | $(B)/tools.ok
	@mkdir -p $(@D)
	@$(ENV) OCTIM_OUT=$(@D) magic -dnull -noconsole -rcfile /dev/null checks/pcells/no_tech.tcl < /dev/null > $(B)/no_tech.log 2>&1; \
	 [ -s $@ ] || echo "FAIL pcell_badparam no_tech: magic wrote no result, see $(B)/no_tech.log" > $@

PCELL_RES := $(foreach c,$(PCELL_CASES),$(R)/pcells/$(c).magic_drc.res $(R)/pcells/$(c).klayout_drc.res $(R)/pcells/$(c).lvs.res) \
             $(R)/pcells/bad_params.res $(R)/pcells/no_tech.res

include checks/mutants/harness.mk

reports/pcells.md: $(PCELL_RES) checks/pcells/report.tcl
	@tclsh checks/pcells/report.tcl $(PCELL_CASES) > $@

check-pcells: $(PCELL_RES) $(HARNESS_RES) reports/pcells.md

# ---- row and mux cells ---------------------------------------------------------------------
cells: $(foreach c,$(CELLS),$(B)/cells/$(c)/done)

# build one cell: layout, GDS, LVS, C-only and R+C netlists, full DRC between two tap cells
$(B)/cells/%/done: cells/$$*/$$*.tcl cells/$$*/$$*.sch $(CELL_SRC) | $(B)/tools.ok
	@rm -rf $(@D); mkdir -p $(@D)
	@echo "cell   $*"
	@$(ENV) OCTIM_CELL=$* OCTIM_OUT=$(@D) $(MAGIC) cells/build.tcl < /dev/null > $(@D)/magic.log 2>&1; \
	 if [ -s $(@D)/$*.gds ] && [ -s $(@D)/$*.lef ]; then \
	   klayout -b -r cells/implant_edges.py -rd gds=$(@D)/$*.gds -rd cell=$* \
	     $$(awk '/SIZE/ {print "-rd width=" $$2 " -rd height=" $$4; exit}' $(@D)/$*.lef) > $(@D)/implants.log 2>&1 || \
	     echo "implant_edges.py failed (see $(@D)/implants.log)" >> $(@D)/magic.log; fi; \
	 mkdir -p $(R)/cells; ./cells/build_status.sh $* $(@D) > $(R)/cells/$*.build.res
	@touch $@
# the build's own result line (written with the build; a cell that fails to build says why here)
$(R)/cells/%.build.res: $(B)/cells/%/done
	@test -s $@ || ./cells/build_status.sh $* $(B)/cells/$* > $@

$(R)/cells/%.magic_drc.res: $(B)/cells/%/done checks/drc/magic_res.sh
	@mkdir -p $(@D)
	@./checks/drc/magic_res.sh $(B)/cells/$*/drc_magic.txt cell/$* > $@

# (every cell between its taps through the kit's deck in one run, as the PCell cases)
$(foreach c,$(CELLS),$(R)/cells/$(c).klayout_drc.res) &: $(foreach c,$(CELLS),$(B)/cells/$(c)/done) $(KL_BATCH)
	@mkdir -p $(R)/cells
	@./checks/drc/klayout_batch.sh $(B)/klayout_cells $(foreach c,$(CELLS),cell/$(c) $(B)/cells/$(c)/$(c)_tt.gds $(c)_tt $(R)/cells/$(c).klayout_drc.res)

$(R)/cells/%.lvs.res: $(B)/cells/%/done checks/lvs/lvs.sh checks/lvs/lvs_judge.py checks/lvs/nodevices.tcl cells/$$*/spec.tcl cells/$$*/$$*.sch $(SYMBOLS)
	@mkdir -p $(@D)
	@if grep -q "test nodevices" cells/$*/spec.tcl; then \
	  tclsh checks/lvs/nodevices.tcl $(B)/cells/$*/$*.spice cells/$*/$*.sch $* cell/$*; \
	else ./checks/lvs/lvs.sh $(B)/cells/$*/$*.spice cells/$*/$*.sch $* $(B)/cells/$*/lvs \
	  | sed 's#^\(PASS\|FAIL\) lvs $*#\1 lvs cell/$*#'; fi > $@

# the abutment array (OCTIM_TAPS=0: the mutant without tap cells). The mutant leaves out the cells
# that carry their own well taps (the glitch-free muxes, kind clkmux, wider than the tap pitch):
# beside them a row's wells reach the rails without a tap cell, so they would hide the fault
OWN_TAP_CELLS := $(foreach c,$(CELLS),$(if $(shell grep -lE "kind clkmux( |$$)" cells/$(c)/spec.tcl),$(c)))
ARRAY_CELLS_array       := $(CELLS)
ARRAY_CELLS_array_notap := $(filter-out $(OWN_TAP_CELLS),$(CELLS))
$(B)/array/done $(B)/array_notap/done: $(B)/%/done: $(foreach c,$(CELLS),$(B)/cells/$(c)/done) checks/cells/array.tcl $(CELL_LIST)
	@rm -rf $(@D); mkdir -p $(@D)
	@echo "array  $(@D)"
	@$(ENV) OCTIM_OUT=$(@D) OCTIM_CELLS="$(ARRAY_CELLS_$*)" OCTIM_TAPS=$(if $(findstring notap,$*),0,1) \
	  $(MAGIC) checks/cells/array.tcl > $(@D)/magic.log 2>&1 || true
	@touch $@

# every cell's implant edges on the cell edge or >= 0.38 um inside (any two cells can abut)
$(R)/cells/implant_edges.res: $(foreach c,$(CELLS),$(B)/cells/$(c)/done) $(B)/lib/octim_sc18.lef checks/cells/implant_check.py checks/cells/lef_sizes.py
	@mkdir -p $(@D)
	@klayout -b -r checks/cells/implant_check.py -rd gdsdir=$(B)/cells -rd cells="$(CELLS)" -rd lef=$(B)/lib/octim_sc18.lef -rd out=$@ > $(@:.res=.log) 2>&1 || \
	  echo "FAIL implant_edges all: klayout failed, see $(@:.res=.log)" > $@
# mutant: a cell's GDS as Magic wrote it (before the implant policy) must fail the check
$(R)/harness/implant_raw.res: $(B)/cells/octim_sc18__nand2_1/done checks/cells/implant_check.py checks/cells/lef_sizes.py $(B)/lib/octim_sc18.lef
	@mkdir -p $(@D) $(B)/harness/implant/octim_sc18__nand2_1
	@cd $(B)/harness/implant && $(ENV) OCTIM_CELL=octim_sc18__nand2_1 OCTIM_OUT=$(CURDIR)/$(B)/harness/implant/octim_sc18__nand2_1 $(MAGIC) $(CURDIR)/cells/build.tcl < /dev/null > magic.log 2>&1; \
	 klayout -b -r $(CURDIR)/checks/cells/implant_check.py -rd gdsdir=. -rd cells=octim_sc18__nand2_1 -rd lef=$(CURDIR)/$(B)/lib/octim_sc18.lef -rd out=res.txt > kl.log 2>&1; \
	 r=$$(cat res.txt 2>/dev/null); case "$$r" in FAIL*off\ the\ edge*) echo "PASS mutant_implant_raw nand2_1: caught ($$(echo $$r | cut -c1-120))";; \
	   *) echo "FAIL mutant_implant_raw nand2_1: not caught ($$r)";; esac > $(CURDIR)/$@

$(R)/array/magic_drc.res: $(B)/array/done checks/drc/magic_res.sh
	@mkdir -p $(@D)
	@./checks/drc/magic_res.sh $(B)/array/drc_magic.txt array > $@

$(R)/array/klayout_drc.res: $(B)/array/done checks/drc/klayout.sh
	@mkdir -p $(@D)
	@./checks/drc/klayout.sh $(B)/array/octim_array.gds octim_array $(B)/array array > $@

$(R)/array/wells.res: $(B)/array/done checks/cells/array_check.tcl
	@mkdir -p $(@D)
	@tclsh checks/cells/array_check.tcl $(B)/array/octim_array.spice $(B)/array/octim_array.mag $(CELLS) > $@

# mutant: the array without its tap cells must fail Magic's latch-up/tap rules and the well check
$(R)/harness/array_notap.res: $(B)/array_notap/done checks/cells/array_check.tcl
	@mkdir -p $(@D)
	@d=$$(cat $(B)/array_notap/drc_magic.txt 2>/dev/null); \
	 w=$$(tclsh checks/cells/array_check.tcl $(B)/array_notap/octim_array.spice $(B)/array_notap/octim_array.mag $(ARRAY_CELLS_array_notap) | grep -c "^FAIL.*VPB!=VPWR"); \
	 if echo "$$d" | grep -q "(LU.2)" && echo "$$d" | grep -q "(LU.3)" && echo "$$d" | grep -q "(nwell.4)" && [ "$$w" -gt 0 ]; then \
	   echo "PASS mutant_array_notap array: Magic reports LU.2, LU.3, nwell.4; $$w cells with wells off the rails"; \
	 else echo "FAIL mutant_array_notap array: not caught (magic: $$(echo $$d | head -c 200); well failures $$w)"; fi > $@

# mutant: pin A's label moved onto the output net must fail LVS (three cells)
LABEL_MUTANTS := octim_sc18__clkinv_1:Y octim_sc18__clkbuf_4:X octim_sc18__clkinv_16:Y octim_sc18__nand2_1:Y octim_sc18__xor2_1:X
$(R)/harness/label_move.%.res: $(B)/cells/%/done checks/mutants/label_move.sh checks/mutants/label_move.tcl checks/lvs/lvs.sh
	@mkdir -p $(@D)
	@./checks/mutants/label_move.sh $* $(lastword $(subst :, ,$(filter $*:%,$(LABEL_MUTANTS)))) > $@

# functional simulation on the R+C netlist at each corner (cells with logic or a DC test)
# (sequential cells, spec "test seq", get checks/sim/seqsim.tcl instead: checks/seq/seq.mk; clock
# muxes, "test clkmux", their formal proof and switch sweep: checks/formal/formal.mk, checks/gf/gf.mk)
SIM_CELLS := $(foreach c,$(CELLS),$(if $(shell grep -lE "test (nodevices|seq|clkmux)" cells/$(c)/spec.tcl),,$(c)))
CORNERS   := $(shell echo 'source char/corners.tcl; puts [dict keys $$octim_corners]' | tclsh)
$(R)/sim/%.res: $$(B)/cells/$$(basename $$*)/done checks/sim/cellsim.tcl checks/sim/judge.tcl char/bench.tcl char/corners.tcl cells/$$(basename $$*)/spec.tcl cells/$$(basename $$*)/$$(basename $$*).v
	@mkdir -p $(@D) $(B)/sim
	@tclsh checks/sim/cellsim.tcl $(basename $*) $(subst .,,$(suffix $*)) $(B)/sim/$(basename $*) > $@ 2>$(B)/sim/$*.err || \
	  echo "FAIL sim cell/$*: bench error, see $(B)/sim/$*.err" > $@

# reduced-swing cells (GDI): the pass-node window and the restoring trip point per corner
SWING_CELLS := $(foreach c,$(CELLS),$(if $(shell grep -l "swing {" cells/$(c)/spec.tcl),$(c)))
$(R)/swing/%.res: $$(B)/cells/$$(basename $$*)/done checks/sim/gdi_window.tcl checks/sim/judge.tcl char/bench.tcl char/corners.tcl cells/$$(basename $$*)/spec.tcl
	@mkdir -p $(@D) $(B)/sim
	@tclsh checks/sim/gdi_window.tcl $(basename $*) $(subst .,,$(suffix $*)) $(B)/sim/$(basename $*) > $@ 2>$(B)/sim/$*.swing.err || \
	  echo "FAIL swing cell/$*: bench error, see $(B)/sim/$*.swing.err" > $@

# mutants: A0/A1 swapped in a mux copy, the GDI inner node cut (LVS and simulation must fail)
SWAP_CELLS := octim_sc18__mux2tg_1 octim_sc18__mux2ci_1 octim_sc18__mux2gdi_1 octim_sc18__mux2i_1
CUT_CELLS  := octim_sc18__mux2gdi_1 octim_sc18__mux2gdi_4 octim_sc18__mux2gdi_16
$(R)/harness/swap.%.res: $(B)/cells/%/done checks/mutants/swap_inputs.sh checks/mutants/swap_inputs.tcl checks/sim/cellsim.tcl checks/lvs/lvs.sh
	@mkdir -p $(@D)
	@./checks/mutants/swap_inputs.sh $* > $@
$(R)/harness/gdicut.%.res: $(B)/cells/%/done checks/mutants/gdi_cut.sh checks/mutants/gdi_cut.tcl checks/sim/cellsim.tcl checks/lvs/lvs.sh
	@mkdir -p $(@D)
	@./checks/mutants/gdi_cut.sh $* > $@

CONTACT_CELLS := octim_sc18__clkbuf_1 octim_sc18__clkbuf_4 octim_sc18__clkbuf_16
$(R)/harness/contact.%.res: $(B)/cells/%/done checks/mutants/contact_cut.sh checks/mutants/contact_cut.tcl checks/lvs/lvs.sh
	@mkdir -p $(@D)
	@./checks/mutants/contact_cut.sh $* > $@

CELL_RES := $(foreach c,$(CONTACT_CELLS),$(R)/harness/contact.$(c).res) $(foreach c,$(SWAP_CELLS),$(R)/harness/swap.$(c).res) $(foreach c,$(CUT_CELLS),$(R)/harness/gdicut.$(c).res) \
            $(foreach c,$(CELLS),$(R)/cells/$(c).build.res $(R)/cells/$(c).magic_drc.res $(R)/cells/$(c).klayout_drc.res $(R)/cells/$(c).lvs.res) \
            $(foreach c,$(SWING_CELLS),$(foreach k,$(CORNERS),$(R)/swing/$(c).$(k).res)) \
            $(foreach c,$(SIM_CELLS),$(foreach k,$(CORNERS),$(R)/sim/$(c).$(k).res)) \
            $(R)/cells/implant_edges.res $(R)/harness/implant_raw.res $(R)/array/magic_drc.res $(R)/array/klayout_drc.res $(R)/array/wells.res $(R)/harness/array_notap.res \
            $(foreach m,$(LABEL_MUTANTS),$(R)/harness/label_move.$(firstword $(subst :, ,$(m))).res)

# the kit's clkbuf_16, extracted in build/kit like ours, and both through the same bench
$(B)/kit/%/done: char/kit_extract.tcl pcells/magic_util.tcl pcells/rcnet.tcl | $(B)/tools.ok
	@rm -rf $(@D); mkdir -p $(@D)
	@$(ENV) OCTIM_KITCELL=$* OCTIM_OUT=$(@D) $(MAGIC) char/kit_extract.tcl > $(@D)/magic.log 2>&1 || true
	@touch $@
# (the figures come from the comparison's own 50 fF runs below: no second bench of the same cells)
COMPARE := $(B)/compare/octim_sc18__clkbuf_16.tt.dict $(B)/compare/sky130_fd_sc_hd__clkbuf_16.tt.dict
# (a static pattern rule: as a plain pattern rule make sometimes took the general %.dict rule
# below for these, which has no load)
$(COMPARE): $(B)/compare/%.tt.dict: $(B)/compare/%.tt.50.dict
	@echo 'set f [open [lindex $$argv 0]]; set d [dict get [read $$f] A.0]; close $$f; puts [dict filter $$d key tpd* slew* cin_ff e_*]' | tclsh /dev/stdin $< > $@

# the mux comparison (reports/compare_kit.md): every figure of one cell at one corner from one
# ngspice run, <cell>.<corner>.<load fF>.dict through checks/sim/compare_arc.tcl; 10 fF for
# drive 1 and 4, 50 fF for drive 16 (the kit: its mux2_1 / mux4_1 driving its clkbuf_16)
MUX_10 := $(foreach s,tg ci gdi,$(foreach d,1 4,octim_sc18__mux2$(s)_$(d))) sky130_fd_sc_hd__mux2_1 \
          octim_sc18__mux4tg_1 sky130_fd_sc_hd__mux4_1 octim_sc18__mux2i_1 octim_sc18__mux2i_4 sky130_fd_sc_hd__mux2i_1
MUX_50 := $(foreach s,tg ci gdi,octim_sc18__mux2$(s)_16) kit_mux2_clkbuf16 octim_sc18__mux4tg_16 kit_mux4_clkbuf16 \
          octim_sc18__mux2i_16 kit_mux2i_clkbuf16 octim_sc18__clkbuf_16 sky130_fd_sc_hd__clkbuf_16
MUX_RUNS := $(foreach k,$(CORNERS),$(foreach c,$(MUX_10),$(c).$(k).10) $(foreach c,$(MUX_50),$(c).$(k).50))
cell_of = $(firstword $(subst ., ,$(1)))
arc_deps = $(if $(filter kit_%,$(1)),$(B)/kit/sky130_fd_sc_hd__$(word 2,$(subst _, ,$(1)))_1/done $(B)/kit/sky130_fd_sc_hd__clkbuf_16/done,\
             $(if $(filter sky130_%,$(1)),$(B)/kit/$(1)/done,$(B)/cells/$(1)/done))
$(B)/compare/%.dict: $$(call arc_deps,$$(call cell_of,$$*)) checks/sim/compare_arc.tcl checks/sim/compare.tcl char/bench.tcl char/corners.tcl
	@mkdir -p $(@D)
	@tclsh checks/sim/compare_arc.tcl $(subst ., ,$*) $@ > /dev/null 2> $(@:.dict=.err) || { cat $(@:.dict=.err); rm -f $@; }

# `make compare` runs the missing or stale benches and always rewrites the report from them
compare: $(foreach a,$(MUX_RUNS),$(B)/compare/$(a).dict) checks/sim/compare_report.tcl
	@tclsh checks/sim/compare_report.tcl > reports/compare_kit.md
	@mkdir -p $(R); miss=""; for a in $(MUX_RUNS) $(notdir $(basename $(DCD_RUNS))); do [ -s $(B)/compare/$$a.dict ] || miss="$$miss $$a"; done; \
	 for p in mux2_d1 mux4 d16; do [ -s $(B)/compare/e_vs_delay_$$p.png ] || miss="$$miss plot:$$p"; done; \
	 if [ -z "$$miss" ]; then echo "PASS compare_kit reports/compare_kit.md: every bench ran ($(words $(MUX_RUNS)) cell-corner runs, $(words $(DCD_RUNS)) duty-cycle runs), 3 plots"; \
	 else echo "FAIL compare_kit reports/compare_kit.md: no figures for$$miss (see build/compare/*.err)"; fi > $(R)/compare.res

reports/cells.md: $(CELL_RES) $(COMPARE) checks/cells/report.tcl
	@tclsh checks/cells/report.tcl $(CELLS) > $@

check-cells: $(CELL_RES) reports/cells.md compare

# ---- library views: LEF, Liberty (tt, ss), Verilog --------------------------------------------
LIBNAME   = octim_sc18__$(shell echo 'source char/corners.tcl; puts [dict get $$octim_corners $(1) name]' | tclsh).lib
LIB_FILES := octim_sc18.lef octim_sc18.v $(foreach k,$(CORNERS),$(call LIBNAME,$(k)))
CHAR_SRC  := char/char.tcl char/arcs.tcl char/tables.tcl char/libwriter.tcl char/bench.tcl char/corners.tcl

# one cell at one corner: build/char/<corner>/<cell>.lib (.time: wall, user, system s)
$(B)/char/%.lib: $$(B)/cells/$$(notdir $$*)/done $(CHAR_SRC) cells/$$(notdir $$*)/spec.tcl
	@mkdir -p $(@D)
	@echo "char   $*"
	@rm -f $(R)/char/$(subst /,.,$*).res; /usr/bin/time -f "%e %U %S" -o $@.time tclsh char/char.tcl $(notdir $*) $(patsubst %/,%,$(dir $*)) $@ > $@.log 2>&1 || { mkdir -p $(R)/char; echo "FAIL char cell/$(notdir $*) $(patsubst %/,%,$(dir $*)): $$(grep -m1 -iE 'error|missing' $@.log | cut -c1-160) (see $@.log)" > $(R)/char/$(subst /,.,$*).res; : > $@; }

$(B)/lef_cuts/done: $(foreach c,$(CELLS),$(B)/cells/$(c)/done) views/lef_cuts.py $(CELL_LIST)
	@mkdir -p $(@D)
	@rm -f $(R)/views/lef_cuts.res; klayout -b -r views/lef_cuts.py -rd gdsdir=$(B)/cells -rd cells="$(CELLS)" -rd out=$(@D) > $(@D)/klayout.log 2>&1 || \
	  { mkdir -p $(R)/views; echo "FAIL lef_cuts all: $$(grep -m1 ERROR $(@D)/klayout.log | cut -c1-200)" > $(R)/views/lef_cuts.res; }; touch $@
$(B)/lib/octim_sc18.lef: $(B)/lef_cuts/done views/mklef.tcl template/template.tcl
	@mkdir -p $(@D)
	@rm -f $(R)/views/mklef.res; tclsh views/mklef.tcl $@ $(CELLS) 2> $@.err || \
	  { mkdir -p $(R)/views; echo "FAIL mklef lib/octim_sc18.lef: $$(head -1 $@.err)" > $(R)/views/mklef.res; }
$(B)/lib/octim_sc18.v: $(foreach c,$(CELLS),cells/$(c)/$(c).v) $(CELL_LIST)
	@mkdir -p $(@D)
	@{ echo "// octim_sc18: behavioural models of every cell (cells/*/*.v, concatenated by make)"; \
	   for f in $(sort $(filter %.v,$^)); do cat $$f; echo; done; } > $@
define lib_rule
$(B)/lib/$(call LIBNAME,$(1)): $(foreach c,$(CELLS),$(B)/char/$(1)/$(c).lib) char/mklib.tcl $(CELL_LIST)
	@mkdir -p $$(@D)
	@tclsh char/mklib.tcl $(1) $$@ $(CELLS)
endef
$(foreach k,$(CORNERS),$(eval $(call lib_rule,$(k))))

# `make views` refreshes the committed copies under lib/
views: $(foreach f,$(LIB_FILES),$(B)/lib/$(f))
	@mkdir -p lib
	@for f in $(LIB_FILES); do cmp -s $(B)/lib/$$f lib/$$f || { cp $(B)/lib/$$f lib/$$f; echo "lib/$$f updated"; }; done

# checks: regenerated = committed, readers accept the Liberty, LEF pins on their nets, LEF/Liberty
# agree, one arc per cell re-simulated off the table's indices, and the damage that must be caught
$(R)/views/equal.%.res: $(B)/lib/% $$(call committed,lib/$$*) checks/views/lib_equal.tcl checks/views/libfig.tcl
	@mkdir -p $(@D)
	@if [ ! -e lib/$* ]; then echo "FAIL views_equal lib/$*: the committed file is missing (make views writes it)"; \
	 elif cmp -s $< lib/$* || { case "$*" in *.lib) tclsh checks/views/lib_equal.tcl $< lib/$* > $(@:.res=.diff);; *) false;; esac; }; then echo "PASS views_equal lib/$*: regenerated file equals the committed one (Liberty: every number equal in value, checks/views/lib_equal.tcl)"; \
	 else echo "FAIL views_equal lib/$*: differs from the regenerated $< ($$(diff $< lib/$* 2>&1 | wc -l) diff lines$$(case "$*" in *.lib) echo "; $$(head -c 400 $(@:.res=.diff))";; esac))"; fi > $@
$(R)/views/sta.%.res: $(B)/lib/%
	@mkdir -p $(@D)
	@echo "read_liberty $<" > $(@:.res=.tcl)
	@o=$$(sta -no_init -no_splash -exit $(@:.res=.tcl) 2>&1); rc=$$?; \
	 if [ $$rc -eq 0 ] && ! echo "$$o" | grep -qiE "warning|error"; then echo "PASS opensta_read $*"; \
	 else echo "FAIL opensta_read $*: rc $$rc $$(echo "$$o" | head -3 | tr '\n' ' ')"; fi > $@
$(R)/views/yosys.%.res: $(B)/lib/%
	@mkdir -p $(@D)
	@o=$$(yosys -q -p "read_liberty -lib $<" 2>&1); rc=$$?; \
	 if [ $$rc -eq 0 ] && ! echo "$$o" | grep -qiE "warning|error"; then echo "PASS yosys_read $*"; \
	 else echo "FAIL yosys_read $*: rc $$rc $$(echo "$$o" | head -3 | tr '\n' ' ')"; fi > $@
$(R)/views/lefpins.res: $(B)/lib/octim_sc18.lef checks/views/lefcheck.py
	@mkdir -p $(@D)
	@klayout -b -r checks/views/lefcheck.py -rd lef=$< -rd gdsdir=$(B)/cells -rd out=$@ > $(@:.res=.log) 2>&1 || \
	  echo "FAIL lef_pins all: klayout failed, see $(@:.res=.log)" > $@
$(R)/views/cross.res: $(foreach f,$(LIB_FILES),$(B)/lib/$(f)) checks/views/crosscheck.tcl
	@mkdir -p $(@D)
	@tclsh checks/views/crosscheck.tcl $(B)/lib/octim_sc18.lef $(B)/lib/octim_sc18.v $(foreach k,$(CORNERS),$(B)/lib/$(call LIBNAME,$(k))) > $@
define resim_rule
# (the cell's own group from the characteriser, which the library concatenates: a one-cell edit
# re-simulates that cell only; views_equal ties the library to the committed file)
$(R)/views/resim.$(1).%.res: $(B)/char/$(1)/%.lib char/verify_arc.tcl char/libread.tcl char/verify_seq.tcl char/verify_clkmux.tcl char/arcs.tcl char/bench.tcl char/corners.tcl char/tables.tcl cells/%/spec.tcl
	@mkdir -p $$(@D)
	@tclsh char/verify_arc.tcl $$< $$* $(1) $(B)/resim/$(1) > $$@ 2>$$(@:.res=.err) || echo "FAIL resim cell/$$* $(1): bench error" > $$@
endef
$(foreach k,$(CORNERS),$(eval $(call resim_rule,$(k))))

# mutants: a LEF pin moved off its shape; a Liberty delay halved (three cells each)
MUTANT_CELLS := octim_sc18__clkinv_4 octim_sc18__mux2tg_1 octim_sc18__mux2gdi_1
$(R)/harness/lef_move.%.res: $(B)/lib/octim_sc18.lef checks/views/lef_mutant.sh checks/views/lefcheck.py
	@mkdir -p $(@D)
	@./checks/views/lef_mutant.sh $< $* $$(grep -q "mux" <<< "$*" && echo A0 || echo A) > $@
$(R)/harness/lib_halve.%.res: $(B)/lib/$(call LIBNAME,tt) checks/views/lib_mutant.sh char/verify_arc.tcl char/libread.tcl
	@mkdir -p $(@D)
	@./checks/views/lib_mutant.sh $< $* tt > $@

VIEW_RES := $(foreach f,$(LIB_FILES),$(R)/views/equal.$(f).res) \
            $(foreach k,$(CORNERS),$(R)/views/sta.$(call LIBNAME,$(k)).res $(R)/views/yosys.$(call LIBNAME,$(k)).res) \
            $(R)/views/lefpins.res $(R)/views/cross.res \
            $(foreach k,$(CORNERS),$(foreach c,$(CELLS),$(R)/views/resim.$(k).$(c).res)) \
            $(foreach c,$(MUTANT_CELLS),$(R)/harness/lef_move.$(c).res $(R)/harness/lib_halve.$(c).res)
# kit XOR: no cell of ours holds a kit cell's diff/tap/poly at any offset, in any orientation (one
# KLayout process, checks/xor/xor_kit.py); the mutant copies a kit cell under our name and must be
# caught; the kit-copy cases (shared c-kit-embed, tests/cases/xor) are in checks/xor/xor.mk
KIT_GDS  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
XOR      := klayout -b -r checks/xor/xor_kit.py -rd kit=$(KIT_GDS)
$(R)/xor/kit.res: $(foreach c,$(CELLS),$(B)/cells/$(c)/done) checks/xor/xor_kit.py $(CELL_LIST)
	@mkdir -p $(@D)
	@$(XOR) -rd gdsdir=$(B)/cells -rd cells="$(CELLS)" -rd out=$@ > $(@:.res=.log) 2>&1 || \
	  echo "FAIL kit_xor all: klayout failed, see $(@:.res=.log)" > $@
$(R)/harness/xor_copy.res: checks/xor/xor_kit.py checks/xor/copy_kit_cell.py
	@mkdir -p $(@D) $(B)/harness/xor
	@klayout -b -r checks/xor/copy_kit_cell.py -rd kit=$(KIT_GDS) -rd src=sky130_fd_sc_hd__inv_1 -rd name=octim_copy -rd out=$(B)/harness/xor > /dev/null 2>&1
	@$(XOR) -rd gdsdir=$(B)/harness/xor -rd cells=octim_copy -rd out=$(B)/harness/xor/res.txt > /dev/null 2>&1; \
	 r=$$(cat $(B)/harness/xor/res.txt 2>/dev/null); case "$$r" in \
	   FAIL*"sky130_fd_sc_hd__inv_1 ("*) echo "PASS mutant_kit_copy octim_copy: caught ($$(echo $$r | cut -c1-100))";; \
	   *) echo "FAIL mutant_kit_copy octim_copy: not caught ($$r)";; esac > $@
VIEW_RES += $(R)/xor/kit.res $(R)/harness/xor_copy.res

# datasheets and pictures (pictures into build/png, not committed)
reports/index.md: $(foreach f,$(LIB_FILES),$(call committed,lib/$(f))) views/datasheets.tcl $(foreach c,$(CELLS),cells/$(c)/spec.tcl)
	@tclsh views/datasheets.tcl $(CELLS)
$(B)/png/done: $(foreach c,$(CELLS),$(B)/cells/$(c)/done) views/png.py
	@mkdir -p $(@D)
	@klayout -zz -r views/png.py -rd gdsdir=$(B)/cells -rd out=$(@D) -rd cells="$(CELLS)" > $(@D)/klayout.log 2>&1 && touch $@
datasheets: reports/index.md $(B)/png/done

check-views: $(VIEW_RES) reports/index.md

# ---- the blocks: place and route with OpenROAD, merged GDS, DRC, LVS, OpenSTA on SPEF ----------
# clktree (flow/designs) uses every cell; clkgrid (over 500 instances, generated by a script in
# tests/cases/block) shows the template at scale. One folder build/block/<design> each.
BLOCKS    := clktree clkgrid
BLOCK_SRC_clktree := flow/designs/clktree
BLOCK_SRC_clkgrid := $(B)/designs/clkgrid
BLOCK_UTIL := 0.4
# clock sinks where the skew is measured (default: the output ports)
BLOCK_SINKS_clkgrid := sink*/A
$(B)/designs/clkgrid/clkgrid.v: tests/cases/block/clkgrid_gen.tcl
	@tclsh $< $(@D) > /dev/null
$(B)/designs/clkgrid/clkgrid.sdc: $(B)/designs/clkgrid/clkgrid.v

# the cells each block must use: clktree every cell of the library; clkgrid (the clock network at
# scale) every clock and row cell, not the data, logic and sequential cells
BLOCK_CELLS_clktree := $(CELLS)
BLOCK_CELLS_clkgrid := $(foreach c,$(CELLS),$(if $(shell grep -lE "kind (buf|inv|logic|decap|diode|seq)( |$$)" cells/$(c)/spec.tcl),,$(c)))
define block_rules
# (a block depends on the cells it uses, BLOCK_CELLS_<block>: an edit of another cell leaves it be)
$(B)/block/$(1)/done: $(foreach c,$(BLOCK_CELLS_$(1)),$(B)/cells/$(c)/done) $(foreach f,$(LIB_FILES),$(call committed,lib/$(f))) \
                 flow/run.tcl flow/platform/pdn.tcl flow/platform/tapcell.tcl flow/platform/wide_cells.tcl template/template.tcl \
                 $(BLOCK_SRC_$(1))/$(1).v $(BLOCK_SRC_$(1))/$(1).sdc checks/block/merge.tcl
	@rm -rf $$(@D); mkdir -p $$(@D)
	@echo "block  $(1)"
	@t0=$$$$(date +%s); $(ENV) DESIGN=$(1) SRC=$(BLOCK_SRC_$(1)) OUT=$$(@D) UTIL=$(BLOCK_UTIL) THREADS=$$$$(nproc) openroad -exit flow/run.tcl > $$(@D)/or.log 2>&1; \
	 t1=$$$$(date +%s); $(ENV) OCTIM_OUT=$$(@D) OCTIM_DESIGN=$(1) OCTIM_CELLS="$(BLOCK_CELLS_$(1))" $(MAGIC) checks/block/merge.tcl > $$(@D)/magic.log 2>&1; \
	 t2=$$$$(date +%s); echo "openroad $$$$((t1 - t0)) magic $$$$((t2 - t1))" > $$(@D)/times; touch $$@
$(R)/block/$(1).route.res: $(B)/block/$(1)/done
	@mkdir -p $$(@D)
	@n=$$$$(grep "Number of violations" $(B)/block/$(1)/or.log | tail -1 | awk '{print $$$$NF}' | tr -d .); \
	 if [ "$$$$n" = "0" ] && [ -s $(B)/block/$(1)/$(1).def ]; then echo "PASS block_route $(1): 0 detailed-routing violations"; \
	 else echo "FAIL block_route $(1): violations '$$$$n' (see $(B)/block/$(1)/or.log)"; fi > $$@
$(R)/block/$(1).magic_drc.res: $(B)/block/$(1)/done checks/drc/magic_res.sh
	@mkdir -p $$(@D)
	@./checks/drc/magic_res.sh $(B)/block/$(1)/drc_magic.txt block/$(1) > $$@
$(R)/block/$(1).klayout_drc.res: $(B)/block/$(1)/done checks/drc/klayout.sh
	@mkdir -p $$(@D)
	@./checks/drc/klayout.sh $(B)/block/$(1)/$(1).gds $(1) $(B)/block/$(1) block/$(1) > $$@
$(R)/block/$(1).lvs.res: $(B)/block/$(1)/done checks/block/lvs.sh $(foreach c,$(BLOCK_CELLS_$(1)),cells/$(c)/$(c).sch)
	@mkdir -p $$(@D)
	@./checks/block/lvs.sh $(B)/block/$(1) $(1) $(BLOCK_CELLS_$(1)) > $$@
$(R)/block/$(1).cells.res: $(B)/block/$(1)/done
	@mkdir -p $$(@D)
	@miss=""; for c in $(BLOCK_CELLS_$(1)); do grep -q " $$$$c + " $(B)/block/$(1)/$(1).def || miss="$$$$miss $$$$c"; done; \
	 if [ -z "$$$$miss" ]; then echo "PASS block_cells $(1): every cell it must use ($(words $(BLOCK_CELLS_$(1)))) is in the routed DEF"; \
	 else echo "FAIL block_cells $(1): missing$$$$miss"; fi > $$@
endef
$(foreach d,$(BLOCKS),$(eval $(call block_rules,$(d))))

# OpenSTA per block and corner: routed netlist, SPEF, propagated clocks; timed, nothing unconstrained
$(R)/block/%.sta.res: $$(B)/block/$$(basename $$*)/done flow/sta.tcl $$(call committed,lib/$$(call LIBNAME,$$(subst .,,$$(suffix $$*)))) $$(BLOCK_SRC_$$(basename $$*))/$$(basename $$*).sdc
	@mkdir -p $(@D)
	@d=$(basename $*); k=$(subst .,,$(suffix $*)); o=$(B)/block/$$d; \
	 $(ENV) DESIGN=$$d SINKS='$(BLOCK_SINKS_$(basename $*))' SDC=$(BLOCK_SRC_$(basename $*))/$$d.sdc OUT=$$o LIB=lib/$(call LIBNAME,$(subst .,,$(suffix $*))) \
	   sta -no_init -exit flow/sta.tcl > $$o/sta.$$k.log 2>&1; \
	 ws=$$(awk '/^OCTIM worst_slack_max/ {print $$3}' $$o/sta.$$k.log); un=$$(awk '/^OCTIM unconstrained/ {print $$3}' $$o/sta.$$k.log); \
	 sk=$$(awk '/^OCTIM clock_skew/ {print $$3}' $$o/sta.$$k.log); \
	 if [ -n "$$ws" ] && [ "$$un" = "0" ] && grep -q "^Found 0 unannotated drivers" $$o/sta.$$k.log && grep -q "^Found 0 partially unannotated drivers" $$o/sta.$$k.log && grep -q "^OCTIM skew " $$o/sta.$$k.log; then \
	   echo "PASS block_sta $$d $$k: every driver annotated from the SPEF, no unconstrained endpoints, worst setup slack $$ws ns, clock skew $$sk ns"; \
	 else echo "FAIL block_sta $$d $$k: slack '$$ws', unconstrained '$$un' (see $$o/sta.$$k.log)"; fi > $@

block_res = $(foreach k,route magic_drc klayout_drc lvs cells,$(R)/block/$(1).$(k).res) $(foreach k,$(CORNERS),$(R)/block/$(1).$(k).sta.res)
BLOCK_RES := $(foreach d,$(BLOCKS),$(call block_res,$(d)))
reports/block.md: $(BLOCK_RES) checks/block/report.sh
	@./checks/block/report.sh "$(BLOCKS)" "$(CORNERS)" > $@
block: $(foreach d,$(BLOCKS),$(B)/block/$(d)/done)
check-block: $(BLOCK_RES) reports/block.md

# ---- topic makefiles ------------------------------------------------------------------------
# one .mk per step family beside its sources (char/, views/, flow/, checks/<topic>/); each adds
# its result files to EXTRA_RES and its views to EXTRA_VIEWS
EXTRA_RES   :=
EXTRA_VIEWS :=
include $(sort $(wildcard char/*.mk views/*.mk flow/*.mk checks/*.mk $(filter-out checks/mutants/harness.mk,$(wildcard checks/*/*.mk))))
all: $(EXTRA_VIEWS)

# ---- everything ---------------------------------------------------------------------------
check: $(R)/rules_vs_kit.res $(R)/template.res check-pcells check-cells check-views check-block $(EXTRA_RES)
	@./checks/summary.sh $(R)

# tag a release: refused while the list of unmet figures (checks/targets.tcl) holds a row
release: check
	@tclsh checks/unmet.tcl -release || { echo "release refused: figures not met (build/unmet.md)"; exit 1; }
	@echo "every target met: tag with git tag"

clean:
	rm -rf $(B)
