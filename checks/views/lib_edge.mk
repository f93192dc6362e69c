# Liberty edits the views equality (checks/views/lib_equal.tcl) must judge as their tables say
# (issue 22): the shared drift case ../shared/cases/c-lib-drift/edits.tsv (each row must FAIL) and
# our boundary cases tests/cases/lib_edge/equal.tsv (one step of the last printed digit of one
# figure of each kind FAILs, the same figures respelled PASS). Each row edits a copy of one
# committed file under build/harness; the other corner files stay as committed and keep their
# PASS. A missing table is a FAIL line (CI has ../shared beside the checkout).
SHARED        ?= ../shared
LIB_DRIFT_TSV := $(SHARED)/cases/c-lib-drift/edits.tsv
LIB_LIBS      := $(foreach k,$(CORNERS),$(call LIBNAME,$(k)))
LIB_CASE_SRC  := checks/views/lib_cases.tcl checks/views/lib_edit.tcl checks/views/lib_equal.tcl checks/views/libfig.tcl
LIB_CASE_DEPS := $(foreach f,$(LIB_LIBS),$(B)/lib/$(f) $(call committed,lib/$(f))) $(LIB_CASE_SRC)
$(R)/views/lib_drift.res: $(LIB_CASE_DEPS) $(call committed,$(LIB_DRIFT_TSV))
	@mkdir -p $(@D)
	@tclsh checks/views/lib_cases.tcl lib_drift $(LIB_DRIFT_TSV) $(B)/lib lib $(B)/harness/lib_drift $(LIB_LIBS) > $@ 2>&1 || \
	  echo "FAIL lib_drift all: checks/views/lib_cases.tcl error (see $@)" >> $@
$(R)/views/lib_edge.res: $(LIB_CASE_DEPS) tests/cases/lib_edge/equal.tsv
	@mkdir -p $(@D)
	@tclsh checks/views/lib_cases.tcl lib_edge tests/cases/lib_edge/equal.tsv $(B)/lib lib $(B)/harness/lib_edge $(LIB_LIBS) > $@ 2>&1 || \
	  echo "FAIL lib_edge all: checks/views/lib_cases.tcl error (see $@)" >> $@
EXTRA_RES += $(R)/views/lib_drift.res $(R)/views/lib_edge.res

# the 10 % re-simulation checks just past and just inside their limit on each side
# (tests/cases/lib_edge/resim.tsv, checks/views/resim_edge.tcl): from the build's own groups and
# result lines of those cells; the arc cases re-simulate one small cell
RESIM_EDGE_TSV  := tests/cases/lib_edge/resim.tsv
RESIM_EDGE_KEYS := $(shell awk '!/^\#/ && NF == 5 {print $$3 "." $$2}' $(RESIM_EDGE_TSV) | sort -u)
$(R)/harness/resim_edge.res: $(RESIM_EDGE_TSV) checks/views/resim_edge.tcl checks/views/lib_edit.tcl checks/views/libfig.tcl \
                             char/verify_arc.tcl char/verify_seq.tcl char/libread.tcl \
                             $(foreach k,$(RESIM_EDGE_KEYS),$(R)/views/resim.$(k).res $(B)/char/$(subst .,/,$(k)).lib)
	@mkdir -p $(@D)
	@tclsh checks/views/resim_edge.tcl $< $(B) $(B)/harness/resim_edge > $@ 2>&1 || \
	  echo "FAIL resim_edge all: checks/views/resim_edge.tcl error (see $@)" >> $@
EXTRA_RES += $(R)/harness/resim_edge.res
