# Robustness of the factory (included by the Makefile): broken cells give named FAIL lines and
# the others still build; results depend on the committed files they read.
$(R)/robust/broken_cell.res: checks/robust/broken_cell.sh cells/build.tcl cells/build_status.sh $(CELL_SRC) Makefile | $(B)/tools.ok
	@mkdir -p $(@D)
	@./checks/robust/broken_cell.sh $(B)/robust/broken > $@
EXTRA_RES += $(R)/robust/broken_cell.res

# stale results: damage committed lib/ files in a copy of the tree after the equality checks ran
STALE_ARGS := $(call LIBNAME,ss) $(call LIBNAME,tt) octim_sc18.lef $(call LIBNAME,ff)
$(R)/robust/stale.res: checks/robust/stale.sh checks/summary.sh Makefile $(foreach f,$(STALE_ARGS),$(R)/views/equal.$(f).res)
	@mkdir -p $(@D)
	@./checks/robust/stale.sh $(B)/robust/stale $(STALE_ARGS) > $@
EXTRA_RES += $(R)/robust/stale.res
