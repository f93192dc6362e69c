# Characteriser checks (included by the Makefile): throughput of the library build, accuracy of the
# fast settings against the slow reference, and the validation against the kit's own Liberty.

# throughput of the library build per corner: build/reports/char_throughput.md (run times, so not
# committed) and one result line per corner
$(R)/char/throughput.res: $(foreach k,$(CORNERS),$(B)/lib/$(call LIBNAME,$(k))) char/throughput.tcl
	@mkdir -p $(@D) $(B)/reports
	@tclsh char/throughput.tcl $(B)/char $(B)/reports/char_throughput.md $(CORNERS) > $@

# fast settings against the reference (1 ps step, default options) on two cells at tt:
# build/char_speed/speed.md; ~150 CPU s, the reference runs take most of it
CHAR_SPEED_CELLS := octim_sc18__clkinv_1 octim_sc18__mux2tg_1
$(R)/char/speed.res: $(foreach c,$(CHAR_SPEED_CELLS),$(B)/cells/$(c)/done) $(CHAR_SRC) char/speed.tcl char/libread.tcl
	@mkdir -p $(@D)
	@tclsh char/speed.tcl tt $(B)/char_speed $(CHAR_SPEED_CELLS) > $@ 2> $(@:.res=.err) || \
	  echo "FAIL char_speed tt: speed.tcl failed, see $(@:.res=.err)" >> $@

# the Liberty is the same on every x86-64 CPU (char/bench.tcl pins glibc's baseline libm):
# char/libm_check.sh, ~70 CPU s. Its mutant needs a cell whose tt group moves with the native
# variant: since every table point has breakpoints at its edges (issue 19) none of the 25 simple
# cells does (buf_4, clkinv_4 and nor2_1 did before); mux2ci_1 does (one line), as do dff_1 and
# the glitch-free muxes (measured on the characteriser of commit 985620f)
LIBM_CELLS := octim_sc18__nor2_1 octim_sc18__mux2ci_1
$(R)/char/libm.res: $(foreach c,$(LIBM_CELLS),$(B)/char/tt/$(c).lib) $(CHAR_SRC) char/libm_check.sh
	@mkdir -p $(@D)
	@./char/libm_check.sh $(B)/char_libm $(LIBM_CELLS) > $@
EXTRA_RES += $(R)/char/libm.res

# the characteriser on kit cells (extracted in build/kit like ours) at the kit's indices, every
# table entry against the kit's Liberty of each corner (reports/char_vs_kit.md, build/measured)
KIT_CHAR  := $(addprefix sky130_fd_sc_hd__,clkinv_1 clkbuf_4 clkbuf_16 buf_1 mux2_1 mux2i_1 mux4_1)
KIT_LIBS  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
KITLIBOF   = $(KIT_LIBS)/sky130_fd_sc_hd__$(shell echo 'source char/corners.tcl; puts [dict get $$octim_corners $(1) name]' | tclsh).lib
# the kit's indices of one cell at one corner (build/char_kit/<corner>/<cell>.idx)
$(B)/char_kit/%.idx: char/kit_index.tcl char/libread.tcl char/corners.tcl
	@mkdir -p $(@D)
	@tclsh char/kit_index.tcl $(call KITLIBOF,$(patsubst %/,%,$(dir $*))) $(notdir $*) $@
# one kit cell at one corner; a failed run leaves no .lib (the report then FAILs naming it)
$(B)/char_kit/%.lib: $(B)/char_kit/%.idx $$(B)/kit/$$(notdir $$*)/done $(CHAR_SRC) tests/cases/char_kit/$$(notdir $$*).spec.tcl
	@echo "char   kit $*"
	@/usr/bin/time -f "%e %U %S" -o $@.time tclsh char/char.tcl $(notdir $*) $(patsubst %/,%,$(dir $*)) $@ \
	   -spec tests/cases/char_kit/$(notdir $*).spec.tcl -dir $(B)/kit/$(notdir $*) -index $< > $@.log 2>&1 || \
	   { echo "char kit $* failed: $$(tail -1 $@.log)"; rm -f $@; }
# the causes (reports/char_vs_kit.md "Where the difference comes from"): the small cells once more at tt
# on two other netlists, next to the R+C run above: sch = the kit's own transistor netlist (what the
# device models give alone), c = the C-only extraction (R+C less c = what the wiring and contact R
# add). build/kit_net/<sch|c>/<cell>/ holds the netlist under the name char.tcl reads; ~10 CPU s
KIT_DECOMP := $(addprefix sky130_fd_sc_hd__,clkinv_1 buf_1 clkbuf_4)
KIT_SPICE  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
$(B)/kit_net/%/done: $$(B)/kit/$$(notdir $$*)/done char/kit_netlist.tcl $(KIT_SPICE)
	@rm -rf $(@D)
	@tclsh char/kit_netlist.tcl $(patsubst %/,%,$(dir $*)) $(notdir $*) $(B)/kit/$(notdir $*) $(@D) && touch $@
$(B)/char_kit/tt_%.lib: $$(B)/char_kit/tt/$$(notdir $$*).idx $$(B)/kit_net/$$*/done $(CHAR_SRC) tests/cases/char_kit/$$(notdir $$*).spec.tcl
	@echo "char   kit tt $* netlist"
	@mkdir -p $(@D)
	@/usr/bin/time -f "%e %U %S" -o $@.time tclsh char/char.tcl $(notdir $*) tt $@ \
	   -spec tests/cases/char_kit/$(notdir $*).spec.tcl -dir $(B)/kit_net/$* -index $< > $@.log 2>&1 || \
	   { echo "char kit tt $* failed: $$(tail -1 $@.log)"; rm -f $@; }
KIT_DECOMP_LIBS := $(foreach n,sch c,$(foreach c,$(KIT_DECOMP),$(B)/char_kit/tt_$(n)/$(c).lib))
reports/char_vs_kit.md: $(foreach k,$(CORNERS),$(foreach c,$(KIT_CHAR),$(B)/char_kit/$(k)/$(c).lib)) $(KIT_DECOMP_LIBS) char/vs_kit.tcl char/libread.tcl char/corners.tcl
	@mkdir -p $(R)/char
	@tclsh char/vs_kit.tcl report $(B)/char_kit $@ $(B)/measured $(KIT_CHAR) -decomp $(KIT_DECOMP) > $(R)/char/vs_kit.res 2> $(R)/char/vs_kit.err || \
	  echo "FAIL char_vs_kit $@: vs_kit.tcl failed, see $(R)/char/vs_kit.err" > $(R)/char/vs_kit.res
$(R)/char/vs_kit.res: reports/char_vs_kit.md

EXTRA_RES += $(R)/char/throughput.res $(R)/char/speed.res $(R)/char/vs_kit.res

# the blocks' table lookups within the table ranges (OpenSTA does not warn when it extrapolates):
# per block and corner, every input pin's slew within the slew indices and no max_transition /
# max_capacitance violator (char/table_range.tcl)
$(R)/char/range.%.res: $$(B)/block/$$(basename $$*)/done char/table_range.tcl char/tables.tcl
	@mkdir -p $(@D)
	@d=$(basename $*); k=$(subst .,,$(suffix $*)); o=$(B)/block/$$d; \
	 $(ENV) DESIGN=$$d SDC=$(BLOCK_SRC_$(basename $*))/$$d.sdc OUT=$$o LIB=lib/$(call LIBNAME,$(subst .,,$(suffix $*))) \
	   sta -no_init -exit char/table_range.tcl > $$o/range.$$k.log 2>&1; \
	 r=$$(grep "^OCTIM range" $$o/range.$$k.log); \
	 case "$$r" in "OCTIM range PASS"*) echo "PASS table_range $$d $$k: $${r#OCTIM range PASS }";; \
	   *) echo "FAIL table_range $$d $$k: $${r:-no result, see $$o/range.$$k.log}";; esac > $@
EXTRA_RES += $(foreach d,$(BLOCKS),$(foreach k,$(CORNERS),$(R)/char/range.$(d).$(k).res))

# mutant of the decomposition: the report from a copy of the runs without one of its netlist runs
# (C-only clkinv_1) must FAIL naming it; its figures go to build/harness/vs_kit, not build/measured
$(R)/harness/vs_kit_decomp.res: reports/char_vs_kit.md char/vs_kit.tcl char/libread.tcl char/corners.tcl
	@rm -rf $(B)/harness/vs_kit; mkdir -p $(@D) $(B)/harness/vs_kit
	@cd $(B)/char_kit && for f in */*.lib; do mkdir -p ../harness/vs_kit/$$(dirname $$f); cp $$f ../harness/vs_kit/$$f; done
	@rm -f $(B)/harness/vs_kit/tt_c/sky130_fd_sc_hd__clkinv_1.lib
	@r=$$(tclsh char/vs_kit.tcl report $(B)/harness/vs_kit $(B)/harness/vs_kit/report.md $(B)/harness/vs_kit/measured $(KIT_CHAR) -decomp $(KIT_DECOMP) 2>&1); \
	 case "$$r" in "FAIL char_vs_kit"*tt_c/sky130_fd_sc_hd__clkinv_1.lib*) echo "PASS mutant_vs_kit_decomp $(B)/harness/vs_kit: caught ($$(echo $$r | cut -c1-140))";; \
	   *) echo "FAIL mutant_vs_kit_decomp $(B)/harness/vs_kit: not caught ($$(echo $$r | cut -c1-140))";; esac > $@
EXTRA_RES += $(R)/harness/vs_kit_decomp.res
