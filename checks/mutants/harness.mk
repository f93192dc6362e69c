# Harness self-tests: damage copies of PCell cases and require the checks to fail for the right
# reason (included by the top Makefile). Three cases of different flavours each.
HARNESS_CASES := 001_nfet_01v8_nf1_w0p42_l0p15 016_pfet_01v8_nf3_w5_l0p15 048_pfet_01v8_hvt_gatebottom_nf3

HARNESS_RES := $(foreach c,$(HARNESS_CASES),$(foreach k,drc_cut lvs_wchange lvs_swap,$(R)/harness/$(k).$(c).res))

$(R)/harness/drc_cut.%.res: $(B)/pcells/%/done checks/mutants/drc_spacing_cut.sh checks/mutants/drc_spacing_cut.tcl checks/drc/klayout.sh
	@mkdir -p $(@D)
	@./checks/mutants/drc_spacing_cut.sh $* > $@

# one LVS mutant rule per kind (the kind is part of the target name, the case is the stem)
define lvs_mutant
$(R)/harness/lvs_$(1).%.res: $(B)/pcells/%/done checks/mutants/lvs_sch_mutant.sh checks/lvs/lvs.sh checks/lvs/mksch.tcl $(SYMBOLS)
	@mkdir -p $$(@D)
	@./checks/mutants/lvs_sch_mutant.sh $(1) $$* > $$@
endef
$(foreach k,wchange swap,$(eval $(call lvs_mutant,$(k))))
