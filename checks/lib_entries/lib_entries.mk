# The Liberty's power and capacitance entries (issue 23; checks/lib_entries/README.md):
# 1. re-simulation (resim.tcl): per combinational cell at tt and ss, one ngspice process of its own
#    on the R+C netlist: internal energy of every arc in every sensitising state off the table
#    indices, input charge per edge, leakage per state, against the cell's group from the
#    characteriser (views_equal ties the library to the committed lib/);
# 2. the committed lib/ against the reference points of ../shared/cases/c-lib-entries/points.tsv
#    (points.tcl, each row within its own tolerance; a missing file is a FAIL, dated 1970 so that
#    the next run looks again);
# 3. mutants: a characteriser doubling internal energy and pin charge, a leakage x 2 edit, and
#    lib/ with each entry type x 2 against the points: each must fail.
# The cells: every kind with a logic function of its inputs (not the sequential cells nor the
# glitch-free muxes, which have their own benches; not the cells without an input: tap, fill,
# decap, tie; not the antenna diode, whose netlist loads the kit's whole model library, 11 CPU s),
# every drive except mux4tg_4, _8 and _16: a mux4tg has 64 sensitising states (30-58 CPU s a corner
# each against 1-5 s for every other cell); mux4tg_1, the same schematic, stands for them.
LE_HEAVY   := octim_sc18__mux4tg_4 octim_sc18__mux4tg_8 octim_sc18__mux4tg_16
LE_CELLS   := $(filter-out $(LE_HEAVY),$(foreach c,$(CELLS),$(if $(shell grep -lE "kind (seq|clkmux|tap|fill|decap|tie|diode)( |$$)" cells/$(c)/spec.tcl),,$(c))))
LE_CORNERS := tt ss
LE_SRC     := checks/lib_entries/resim.tcl char/libread.tcl char/arcs.tcl char/bench.tcl char/corners.tcl char/tables.tcl
LE_POINTS  := ../shared/cases/c-lib-entries/points.tsv

define lib_entries_rule
$(R)/lib_entries/$(1).%.res: $(B)/char/$(1)/%.lib $(LE_SRC) cells/%/spec.tcl
	@mkdir -p $$(@D)
	@tclsh checks/lib_entries/resim.tcl $$< $$* $(1) $(B)/lib_entries/$(1) > $$@ 2> $$(@:.res=.err) || \
	  echo "FAIL lib_entries cell/$$* $(1): bench error, see $$(@:.res=.err)" > $$@
endef
$(foreach k,$(LE_CORNERS),$(eval $(call lib_entries_rule,$(k))))

$(R)/lib_entries/points.res: $(call committed,$(LE_POINTS)) $(foreach k,$(CORNERS),$(call committed,lib/$(call LIBNAME,$(k)))) \
                             checks/lib_entries/points.tcl char/libread.tcl char/corners.tcl
	@mkdir -p $(@D)
	@tclsh checks/lib_entries/points.tcl $(LE_POINTS) lib > $@ 2> $(@:.res=.err) || \
	  echo "FAIL lib_points $(LE_POINTS): points.tcl failed, see $(@:.res=.err)" > $@
	@[ -e $(LE_POINTS) ] || touch -d @0 $@

# mutants (about 10 CPU s): nand2_1 at tt characterised by a copy of char/ that doubles internal
# energy and pin charge; its group with the leakage doubled; lib/ with each entry type doubled
LE_MUT := checks/lib_entries/mutant.sh checks/lib_entries/scale_lib.tcl
$(R)/harness/lib_entries_char2.res: $(B)/cells/octim_sc18__nand2_1/done $(CHAR_SRC) $(LE_SRC) $(LE_MUT) cells/octim_sc18__nand2_1/spec.tcl
	@mkdir -p $(@D)
	@./checks/lib_entries/mutant.sh char2 octim_sc18__nand2_1 tt > $@
$(R)/harness/lib_entries_leak2.res: $(B)/char/tt/octim_sc18__nand2_1.lib $(LE_SRC) $(LE_MUT)
	@mkdir -p $(@D)
	@./checks/lib_entries/mutant.sh leak2 $< octim_sc18__nand2_1 tt > $@
$(R)/harness/lib_points.%.res: $(call committed,$(LE_POINTS)) $(foreach k,$(CORNERS),$(call committed,lib/$(call LIBNAME,$(k)))) \
                               checks/lib_entries/points.tcl char/libread.tcl $(LE_MUT)
	@mkdir -p $(@D)
	@./checks/lib_entries/mutant.sh points $* $(LE_POINTS) > $@
	@[ -e $(LE_POINTS) ] || touch -d @0 $@

EXTRA_RES += $(foreach k,$(LE_CORNERS),$(foreach c,$(LE_CELLS),$(R)/lib_entries/$(k).$(c).res)) \
             $(R)/lib_entries/points.res $(R)/harness/lib_entries_char2.res $(R)/harness/lib_entries_leak2.res \
             $(foreach m,power cap leakage,$(R)/harness/lib_points.$(m).res)
