# LEF shapes (checks/views/lef_shapes.tcl): the library LEF keeps every shape Magic wrote for each
# cell, as its pin's PORT or as OBS (views/mklef.tcl cuts a signal pin wider than a row to the
# shapes joined to its label and moves the rest of its net to OBS), adds no PORT shape of its own
# and leaves every pin a PORT shape. About 1 CPU-s. Mutant: clkmux2gf_16 without its first OBS
# rectangle (a moved RESET_B shape) and without any RESET_B PORT rectangle; each must fail.
$(R)/views/lefshapes.res: $(B)/lib/octim_sc18.lef checks/views/lef_shapes.tcl $(CELL_LIST)
	@mkdir -p $(@D)
	@tclsh checks/views/lef_shapes.tcl $< $(B)/cells $(CELLS) > $@ 2> $(@:.res=.err) || \
	  echo "FAIL lef_shapes all: lef_shapes.tcl error ($$(head -1 $(@:.res=.err)))" >> $@
$(R)/harness/lef_shapes.res: $(B)/lib/octim_sc18.lef checks/views/lef_shapes.tcl checks/views/lef_shapes_mutant.tcl
	@mkdir -p $(@D)
	@tclsh checks/views/lef_shapes_mutant.tcl $< $(B)/cells octim_sc18__clkmux2gf_16 RESET_B $(B)/harness/lef_shapes > $@ 2>&1 || \
	  echo "FAIL mutant_lef_shapes octim_sc18__clkmux2gf_16: lef_shapes_mutant.tcl error" > $@
EXTRA_RES += $(R)/views/lefshapes.res $(R)/harness/lef_shapes.res
