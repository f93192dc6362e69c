# STA point checks (checks/points/sta_points.tcl): every row of a shared points table against the
# committed Liberty as OpenSTA reads it (one instance per row, set_input_transition, set_load,
# set_case_analysis on the row's side inputs, report_checks), PASS within 10 % of the row's
# reference. c-gf-load (issue 21: the glitch-free muxes at 4x their rated load) and c-arc-states
# (issue 20: arcs under other side-input states); the tables are read in place from ../shared
# (a missing table is a FAIL line). Mutant: the cell_rise tables of a table's cells halved in a
# copy of the libraries must give half the STA value and FAIL every cell_rise row. ~1-3 CPU s each.
SHARED_CASES := ../shared/cases
POINTS       := gf_load:c-gf-load arc_states:c-arc-states
POINTS_LIBS  := $(foreach k,$(CORNERS),$(call committed,lib/$(call LIBNAME,$(k))))
POINTS_SRC   := checks/points/sta_points.tcl char/libread.tcl char/corners.tcl
define points_rule
$(R)/points/$(1).res: $(POINTS_SRC) $(POINTS_LIBS) $(wildcard $(SHARED_CASES)/$(2)/points.tsv)
	@mkdir -p $$(@D)
	@tclsh checks/points/sta_points.tcl $(1) $(SHARED_CASES)/$(2)/points.tsv lib > $$@ 2> $$(@:.res=.err) || \
	  echo "FAIL sta_points $(1): checks/points/sta_points.tcl error (see $$(@:.res=.err))" >> $$@
$(R)/harness/points_$(1).res: checks/points/mutant.tcl $(POINTS_SRC) $(POINTS_LIBS) $(wildcard $(SHARED_CASES)/$(2)/points.tsv)
	@mkdir -p $$(@D)
	@tclsh checks/points/mutant.tcl $(1) $(SHARED_CASES)/$(2)/points.tsv lib > $$@ 2> $$(@:.res=.err) || \
	  echo "FAIL mutant_points_halved $(1): checks/points/mutant.tcl error (see $$(@:.res=.err))" >> $$@
endef
$(foreach p,$(POINTS),$(eval $(call points_rule,$(word 1,$(subst :, ,$(p))),$(word 2,$(subst :, ,$(p))))))
EXTRA_RES += $(foreach p,$(POINTS),$(R)/points/$(word 1,$(subst :, ,$(p))).res $(R)/harness/points_$(word 1,$(subst :, ,$(p))).res)
