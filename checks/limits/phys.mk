# Boundary cases of the physical and bench gates (issue 22): for each gate a case just past its
# limit on each side that must FAIL and one just inside that must PASS, for each kind of figure
# it judges, and one item failing among passing ones. The real judges run on small inputs of our
# own (tests/cases/*_edge/), no ngspice, no cell build:
#   rc_cap 2 %            hand-written netlists through checks/rc/rc_check.tcl
#   tie 50 mV, diode, decap limits, GDI 30 mV and 0.10 V margin
#                         measured figures fed to checks/sim/judge.tcl (the benches' own judges)
#   implant 0.38 um       generated GDS through checks/cells/implant_check.py (one KLayout run)
#   cell edges            generated GDS through checks/cells/edge_check.py (one KLayout run)
# One result line per case: "PASS limits_<gate> case/<name>: ...: expected X, got Y (check's line)".
LIM_RC      := tests/cases/rc_edge
LIM_SIM     := tests/cases/sim_edge/cases.tcl
LIM_IMPLANT := tests/cases/implant_edge/cases.txt
LIM_EDGES   := tests/cases/cell_edges_edge/cases.txt
# the cases' names: the cells a geometric check is asked for
lim_names = $$(awk '!/^\#/ && NF {print $$1}' $(1))

$(R)/limits/rc.res: checks/limits/rc_cases.tcl checks/rc/rc_check.tcl pcells/rcnet.tcl $(wildcard $(LIM_RC)/*)
	@mkdir -p $(@D) $(B)/limits/rc
	@tclsh checks/limits/rc_cases.tcl $(LIM_RC) $(B)/limits/rc > $@ 2> $(B)/limits/rc.err || \
	  echo "FAIL limits_rc_cap all: checks/limits/rc_cases.tcl error (see $(B)/limits/rc.err)" >> $@

$(R)/limits/sim.res: checks/limits/sim_cases.tcl checks/sim/judge.tcl char/corners.tcl $(LIM_SIM) $(wildcard cells/*/spec.tcl)
	@mkdir -p $(@D) $(B)/limits
	@tclsh checks/limits/sim_cases.tcl $(LIM_SIM) > $@ 2> $(B)/limits/sim.err || \
	  echo "FAIL limits_sim all: checks/limits/sim_cases.tcl error (see $(B)/limits/sim.err)" >> $@

$(R)/limits/implant.res: $(LIM_IMPLANT) checks/limits/implant_cases.py checks/cells/implant_check.py checks/cells/lef_sizes.py checks/limits/expect.tcl
	@rm -rf $(B)/limits/implant; mkdir -p $(@D) $(B)/limits/implant
	@klayout -b -rd cases=$(LIM_IMPLANT) -rd outdir=$(B)/limits/implant -rm checks/limits/implant_cases.py \
	   -r checks/cells/implant_check.py -rd gdsdir=$(B)/limits/implant -rd cells="$(call lim_names,$(LIM_IMPLANT))" \
	   -rd lef=$(B)/limits/implant/cases.lef -rd out=$(B)/limits/implant/check.txt > $(B)/limits/implant/klayout.log 2>&1; \
	 tclsh checks/limits/expect.tcl implant $(LIM_IMPLANT) 6 $(B)/limits/implant/check.txt > $@ 2>> $(B)/limits/implant/klayout.log || \
	   echo "FAIL limits_implant all: no verdicts (see $(B)/limits/implant/klayout.log)" > $@

$(R)/limits/cell_edges.res: $(LIM_EDGES) $(B)/cells/edge_rules.txt checks/limits/edge_cases.py checks/cells/edge_check.py checks/cells/lef_sizes.py checks/limits/expect.tcl
	@rm -rf $(B)/limits/edges; mkdir -p $(@D) $(B)/limits/edges
	@klayout -b -rd cases=$(LIM_EDGES) -rd rules=$(B)/cells/edge_rules.txt -rd outdir=$(B)/limits/edges -rm checks/limits/edge_cases.py \
	   -r checks/cells/edge_check.py -rd gdsdir=$(B)/limits/edges -rd cells="$(call lim_names,$(LIM_EDGES))" \
	   -rd lef=$(B)/limits/edges/cases.lef -rd out=$(B)/limits/edges/check.txt > $(B)/limits/edges/klayout.log 2>&1; \
	 tclsh checks/limits/expect.tcl cell_edges $(LIM_EDGES) 5 $(B)/limits/edges/check.txt > $@ 2>> $(B)/limits/edges/klayout.log || \
	   echo "FAIL limits_cell_edges all: no verdicts (see $(B)/limits/edges/klayout.log)" > $@

# mutant of the runners: every expected verdict swapped must make every case line FAIL (Tcl only:
# the geometric topics re-judge the real run's check output)
$(R)/harness/limits_flip.%.res: $(R)/limits/%.res checks/limits/flip.tcl
	@mkdir -p $(@D)
	@tclsh checks/limits/flip.tcl $* $(B)/limits/flip/$* > $@ 2> $(B)/limits/flip.$*.err || \
	  echo "FAIL mutant_limits_flip $*: checks/limits/flip.tcl error (see $(B)/limits/flip.$*.err)" > $@

LIMITS_PHYS_RES := $(foreach t,rc sim implant cell_edges,$(R)/limits/$(t).res $(R)/harness/limits_flip.$(t).res)
EXTRA_RES += $(LIMITS_PHYS_RES)
.PHONY: check-limits-phys
check-limits-phys: $(LIMITS_PHYS_RES)
	@cat $^ | awk '{print $$1}' | sort | uniq -c
