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
