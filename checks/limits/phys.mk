# Boundary cases of the physical and bench gates (issue 22): for each gate a case just past its
# limit on each side that must FAIL and one just inside that must PASS, for each kind of figure
# it judges, and one item failing among passing ones. The real judges run on small inputs of our
# own (tests/cases/*_edge/), no ngspice, no cell build:
#   rc_cap 2 %            hand-written netlists through checks/rc/rc_check.tcl
#   tie 50 mV, diode, decap limits, GDI 30 mV and 0.10 V margin
#                         measured figures fed to checks/sim/judge.tcl (the benches' own judges)
#   implant 0.38 um       generated GDS through checks/cells/implant_check.py
#   cell edges            generated GDS through checks/cells/edge_check.py (both in one KLayout run)
# One result line per case: "PASS limits_<gate> case/<name>: ...: expected X, got Y (check's line)".
LIM_RC      := tests/cases/rc_edge
LIM_SIM     := tests/cases/sim_edge/cases.tcl
LIM_IMPLANT := tests/cases/implant_edge/cases.txt
LIM_EDGES   := tests/cases/cell_edges_edge/cases.txt

$(R)/limits/rc.res: checks/limits/rc_cases.tcl checks/rc/rc_check.tcl pcells/rcnet.tcl $(wildcard $(LIM_RC)/*)
	@mkdir -p $(@D) $(B)/limits/rc
	@tclsh checks/limits/rc_cases.tcl $(LIM_RC) $(B)/limits/rc > $@ 2> $(B)/limits/rc.err || \
	  echo "FAIL limits_rc_cap all: checks/limits/rc_cases.tcl error (see $(B)/limits/rc.err)" >> $@

$(R)/limits/sim.res: checks/limits/sim_cases.tcl checks/sim/judge.tcl char/corners.tcl $(LIM_SIM) $(wildcard cells/*/spec.tcl)
	@mkdir -p $(@D) $(B)/limits
	@tclsh checks/limits/sim_cases.tcl $(LIM_SIM) > $@ 2> $(B)/limits/sim.err || \
	  echo "FAIL limits_sim all: checks/limits/sim_cases.tcl error (see $(B)/limits/sim.err)" >> $@

# both geometric checks on their cases in one KLayout process (checks/limits/geom_cases.py)
$(R)/limits/implant.res $(R)/limits/cell_edges.res &: $(LIM_IMPLANT) $(LIM_EDGES) $(B)/cells/edge_rules.txt checks/limits/geom_cases.py \
    checks/limits/implant_cases.py checks/limits/edge_cases.py checks/cells/implant_check.py checks/cells/edge_check.py \
    checks/cells/lef_sizes.py checks/limits/expect.tcl
	@rm -rf $(B)/limits/implant $(B)/limits/edges; mkdir -p $(R)/limits $(B)/limits
	@klayout -b -r checks/limits/geom_cases.py -rd root=$(CURDIR) -rd out=$(B)/limits -rd rules=$(B)/cells/edge_rules.txt \
	   -rd implant_cases=$(LIM_IMPLANT) -rd edge_cases=$(LIM_EDGES) > $(B)/limits/klayout.log 2>&1; \
	 tclsh checks/limits/expect.tcl implant $(LIM_IMPLANT) 6 $(B)/limits/implant/check.txt > $(R)/limits/implant.res 2>> $(B)/limits/klayout.log || \
	   echo "FAIL limits_implant all: no verdicts (see $(B)/limits/klayout.log)" > $(R)/limits/implant.res; \
	 tclsh checks/limits/expect.tcl cell_edges $(LIM_EDGES) 5 $(B)/limits/edges/check.txt > $(R)/limits/cell_edges.res 2>> $(B)/limits/klayout.log || \
	   echo "FAIL limits_cell_edges all: no verdicts (see $(B)/limits/klayout.log)" > $(R)/limits/cell_edges.res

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
