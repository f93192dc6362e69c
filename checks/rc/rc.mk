# R+C simulation netlists (pcells/rcnet.tcl): every cell with devices and every kit cell the
# comparison extracts, checked against its C-only extraction (checks/rc/rc_check.tcl: total C per
# net within 2 %, resistors on every multi-contact signal net); mutants: R removed, one net's C
# doubled (three cells each).
RC_KIT     := sky130_fd_sc_hd__clkbuf_16 sky130_fd_sc_hd__mux2_1 sky130_fd_sc_hd__mux4_1
RC_MUTANTS := octim_sc18__clkbuf_4 octim_sc18__mux2tg_1 octim_sc18__mux2gdi_1
$(R)/rc/%.res: $(B)/cells/%/done checks/rc/rc_check.tcl pcells/rcnet.tcl
	@mkdir -p $(@D)
	@tclsh checks/rc/rc_check.tcl cell/$* $(B)/cells/$*/$*_c.spice $(B)/cells/$*/$*_pex.spice > $@ 2>&1 || \
	  echo "FAIL rc_cap cell/$*: checks/rc/rc_check.tcl error" > $@
$(R)/rc/kit.%.res: $(B)/kit/%/done checks/rc/rc_check.tcl pcells/rcnet.tcl
	@mkdir -p $(@D)
	@tclsh checks/rc/rc_check.tcl kit/$* $(B)/kit/$*/$*_c.spice $(B)/kit/$*/$*_pex.spice > $@ 2>&1 || \
	  echo "FAIL rc_cap kit/$*: checks/rc/rc_check.tcl error" > $@
define rc_mutant
$(R)/harness/rc_$(1).%.res: $(B)/cells/%/done checks/rc/rc_mutant.tcl checks/rc/rc_check.tcl pcells/rcnet.tcl
	@mkdir -p $$(@D)
	@tclsh checks/rc/rc_mutant.tcl $(1) $$* > $$@ 2>&1 || echo "FAIL mutant_rc_$(1) cell/$$*: checks/rc/rc_mutant.tcl error" > $$@
endef
$(foreach k,nor cap2,$(eval $(call rc_mutant,$(k))))
EXTRA_RES += $(foreach c,$(SIM_CELLS),$(R)/rc/$(c).res) $(foreach c,$(RC_KIT),$(R)/rc/kit.$(c).res) \
             $(foreach k,nor cap2,$(foreach c,$(RC_MUTANTS),$(R)/harness/rc_$(k).$(c).res))
