# Cell edges (checks/cells/edge_check.py): every cell's GDS keeps each layer half its spacing inside
# the four edges of its SIZE in the committed LEF the blocks place by (lib/octim_sc18.lef), rails
# and the nwell band aside; the policy comes from pcells/rules.tcl and the template
# (checks/cells/edge_rules.tcl). It catches before a block what shorted the sequential cells in
# clktree last round: layouts 1.4-3.2 um wider than their committed LEF SIZE. About 2.5 CPU-s.
# Mutants: the committed LEF with dffr_1's SIZE narrowed by 2.30 um (its stale SIZE of last round,
# 21.16 um against its 23.46 um layout), and inv_1 with its li1 shape nearest the right edge moved
# to 0.055 um from it; each must fail.
EDGE_LEF := lib/octim_sc18.lef
$(B)/cells/edge_rules.txt: checks/cells/edge_rules.tcl pcells/rules.tcl template/template.tcl
	@mkdir -p $(@D)
	@tclsh $< > $@
$(R)/cells/edges.res: $(foreach c,$(CELLS),$(B)/cells/$(c)/done) $(call committed,$(EDGE_LEF)) $(B)/cells/edge_rules.txt checks/cells/edge_check.py checks/cells/lef_sizes.py $(CELL_LIST)
	@mkdir -p $(@D)
	@if [ ! -e $(EDGE_LEF) ]; then echo "FAIL cell_edges all: the committed $(EDGE_LEF) is missing (make views writes it)" > $@; \
	 else klayout -b -r checks/cells/edge_check.py -rd gdsdir=$(B)/cells -rd cells="$(CELLS)" -rd lef=$(EDGE_LEF) \
	   -rd rules=$(B)/cells/edge_rules.txt -rd out=$@ > $(@:.res=.log) 2>&1 || \
	   echo "FAIL cell_edges all: klayout failed, see $(@:.res=.log)" > $@; fi
$(R)/harness/edge_stale_lef.res: $(B)/cells/octim_sc18__dffr_1/done $(call committed,$(EDGE_LEF)) $(B)/cells/edge_rules.txt checks/cells/edge_check.py checks/cells/lef_sizes.py
	@mkdir -p $(@D) $(B)/harness/edges
	@awk -v c=octim_sc18__dffr_1 '$$1=="MACRO"{m=($$2==c)} m && $$1=="SIZE"{$$2=sprintf("%.3f",$$2-2.30); print "  " $$0; next} {print}' \
	   $(EDGE_LEF) > $(B)/harness/edges/stale.lef; \
	 klayout -b -r checks/cells/edge_check.py -rd gdsdir=$(B)/cells -rd cells=octim_sc18__dffr_1 -rd lef=$(B)/harness/edges/stale.lef \
	   -rd rules=$(B)/cells/edge_rules.txt -rd out=$(B)/harness/edges/stale.txt > $(B)/harness/edges/stale.log 2>&1; \
	 r=$$(cat $(B)/harness/edges/stale.txt 2>/dev/null); case "$$r" in "FAIL cell_edges cell/octim_sc18__dffr_1:"*right\ edge*) \
	   echo "PASS mutant_edge_stale_lef dffr_1: caught ($$(echo $$r | cut -c1-150))";; \
	   *) echo "FAIL mutant_edge_stale_lef dffr_1: not caught ($$r)";; esac > $@
$(R)/harness/edge_moved.res: $(B)/cells/octim_sc18__inv_1/done $(call committed,$(EDGE_LEF)) $(B)/cells/edge_rules.txt checks/cells/edge_check.py checks/cells/lef_sizes.py checks/cells/edge_mutant.py
	@mkdir -p $(@D) $(B)/harness/edges
	@klayout -b -r checks/cells/edge_mutant.py -rd gds=$(B)/cells/octim_sc18__inv_1/octim_sc18__inv_1.gds -rd cell=octim_sc18__inv_1 \
	   -rd lef=$(EDGE_LEF) -rd rules=$(B)/cells/edge_rules.txt -rd outdir=$(B)/harness/edges > $(B)/harness/edges/moved.log 2>&1; \
	 klayout -b -r checks/cells/edge_check.py -rd gdsdir=$(B)/harness/edges -rd cells=octim_sc18__inv_1 -rd lef=$(EDGE_LEF) \
	   -rd rules=$(B)/cells/edge_rules.txt -rd out=$(B)/harness/edges/moved.txt >> $(B)/harness/edges/moved.log 2>&1; \
	 r=$$(cat $(B)/harness/edges/moved.txt 2>/dev/null); case "$$r" in "FAIL cell_edges cell/octim_sc18__inv_1:"*li1\ 0.055\ um\ from\ the\ right\ edge*) \
	   echo "PASS mutant_edge_moved inv_1: caught ($$(echo $$r | cut -c1-150))";; \
	   *) echo "FAIL mutant_edge_moved inv_1: not caught ($$r)";; esac > $@
EXTRA_RES += $(R)/cells/edges.res $(R)/harness/edge_stale_lef.res $(R)/harness/edge_moved.res
