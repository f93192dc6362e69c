# Mutants of the antenna-diode and decap benches (checks/sim/cellsim.tcl, tests diode/decap): the
# cell's extracted netlist without its devices (parasitic C only) must fail the bench at tt.
DEVLESS_CELLS := octim_sc18__diode_1 octim_sc18__decap_4
$(R)/harness/devless.%.res: $(B)/cells/%/done checks/sim/cellsim.tcl char/bench.tcl
	@mkdir -p $(@D) $(B)/harness/devless/$*
	@grep -v '^X' $(B)/cells/$*/$*_pex.spice > $(B)/harness/devless/$*/$*_pex.spice; \
	 r=$$(OCTIM_PEX=$(B)/harness/devless/$*/$*_pex.spice tclsh checks/sim/cellsim.tcl $* tt $(B)/harness/devless/$* 2>&1 | head -1); \
	 case "$$r" in FAIL*) echo "PASS mutant_devless cell/$*: the bench fails without the devices ($$(echo $$r | cut -c1-120))";; \
	   *) echo "FAIL mutant_devless cell/$*: not caught ($$r)";; esac > $@
EXTRA_RES += $(foreach c,$(DEVLESS_CELLS),$(R)/harness/devless.$(c).res)
