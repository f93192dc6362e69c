# lib/octim_sc18.librelane.yaml (+ its exclude lists): LibreLane's SCL variables for the library,
# generated from the template and the corner list; `make views` refreshes lib/, make check compares.
LL_FILES := octim_sc18.librelane.yaml octim_sc18.librelane_synth_exclude.txt octim_sc18.librelane_pnr_exclude.txt
$(B)/lib/octim_sc18.librelane.yaml: views/librelane.tcl template/template.tcl char/corners.tcl
	@mkdir -p $(@D)
	@tclsh views/librelane.tcl $@
$(B)/lib/octim_sc18.librelane_synth_exclude.txt $(B)/lib/octim_sc18.librelane_pnr_exclude.txt: $(B)/lib/octim_sc18.librelane.yaml
views: librelane-view
.PHONY: librelane-view
librelane-view: $(B)/lib/octim_sc18.librelane.yaml
	@for f in $(LL_FILES); do cmp -s $(B)/lib/$$f lib/$$f || { cp $(B)/lib/$$f lib/$$f; echo "lib/$$f updated"; }; done
EXTRA_VIEWS += $(B)/lib/octim_sc18.librelane.yaml
EXTRA_RES += $(foreach f,$(LL_FILES),$(R)/views/equal.$(f).res)
