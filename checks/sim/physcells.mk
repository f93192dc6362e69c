# Mutants of the antenna-diode and decap checks (checks/sim/cellsim.tcl tests diode/decap, LVS): the
# cell's extracted netlist without its devices (parasitic C only) must fail the bench at tt.
DEVLESS_CELLS := octim_sc18__diode_1 octim_sc18__decap_4
$(R)/harness/devless.%.res: $(B)/cells/%/done checks/sim/cellsim.tcl checks/sim/judge.tcl char/bench.tcl
	@mkdir -p $(@D) $(B)/harness/devless/$*
	@grep -v '^X' $(B)/cells/$*/$*_pex.spice > $(B)/harness/devless/$*/$*_pex.spice; \
	 r=$$(OCTIM_PEX=$(B)/harness/devless/$*/$*_pex.spice tclsh checks/sim/cellsim.tcl $* tt $(B)/harness/devless/$* 2>&1 | head -1); \
	 case "$$r" in FAIL*) echo "PASS mutant_devless cell/$*: the bench fails without the devices ($$(echo $$r | cut -c1-120))";; \
	   *) echo "FAIL mutant_devless cell/$*: not caught ($$r)";; esac > $@
EXTRA_RES += $(foreach c,$(DEVLESS_CELLS),$(R)/harness/devless.$(c).res)
# the diode's schematic with W x 1.1 (area off by 10 %): LVS must report the property error
$(R)/harness/diode_area.res: $(B)/cells/octim_sc18__diode_1/done checks/lvs/lvs.sh
	@mkdir -p $(@D) $(B)/harness/diode_area
	@sed 's/ W=0.5 / W=0.55 /' cells/octim_sc18__diode_1/octim_sc18__diode_1.sch > $(B)/harness/diode_area/octim_sc18__diode_1.sch; \
	 grep -q ' W=0.55 ' $(B)/harness/diode_area/octim_sc18__diode_1.sch || { echo "FAIL mutant_diode_area diode_1: W not changed" > $@; exit 0; }; \
	 r=$$(./checks/lvs/lvs.sh $(B)/cells/octim_sc18__diode_1/octim_sc18__diode_1.spice $(B)/harness/diode_area/octim_sc18__diode_1.sch octim_sc18__diode_1 $(B)/harness/diode_area/lvs); \
	 case "$$r" in FAIL*) echo "PASS mutant_diode_area diode_1: W x 1.1 caught ($$r)";; *) echo "FAIL mutant_diode_area diode_1: not caught ($$r)";; esac > $@
EXTRA_RES += $(R)/harness/diode_area.res
