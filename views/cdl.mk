# lib/octim_sc18.cdl: every cell's schematic netlist for LVS (ORFS CDL_FILE, LibreLane, netgen).
# Built into build/lib like the other views, copied to lib/ by `make views`, checked equal.
$(B)/lib/octim_sc18.cdl: views/cdl.sh $(foreach c,$(CELLS),cells/$(c)/$(c).sch) $(SYMBOLS) $(CELL_LIST)
	@mkdir -p $(@D)
	@./views/cdl.sh $@ $(B)/lib/cdl $(CELLS)
views: cdl-view
.PHONY: cdl-view
cdl-view: $(B)/lib/octim_sc18.cdl
	@cmp -s $< lib/octim_sc18.cdl || { cp $< lib/octim_sc18.cdl; echo "lib/octim_sc18.cdl updated"; }
EXTRA_VIEWS += $(B)/lib/octim_sc18.cdl
EXTRA_RES += $(R)/views/equal.octim_sc18.cdl.res
