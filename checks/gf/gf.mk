# Glitch-free clock mux (spec "kind clkmux"): the transistor-level switch sweep on the C-extracted
# netlist at every corner (checks/gf/gfsweep.tcl: SEL toggles at chosen phases of 10 ns / 7.3 ns
# clocks, runts, following, one clock stopped; one ngspice process per corner, its CPU time in the
# result line): drive 1 gets the full sweep (200 toggles, ~90 CPU s per corner); drives 4 and 16
# share its core (the same synchronisers, cross-coupling and AOI22; only the output stages differ,
# LVS-checked) and get a short sweep of 20 toggles at the sampling edges (10 per clock, -80..+100 ps
# around its rise in 20 ps steps, ~15-25 CPU s) with the same checks, at their rated loads. Its mutant (a
# plain mux, mux2tg_1, offered as the cell must fail: runts or wrong following), the same function
# from kit cells through the Liberty bench at tt (char/kit_gf.tcl), and reports/clkmux_gf.md.
GF_SWEEP_N = $(if $(filter octim_sc18__clkmux2gf_1,$(1)),200,20)
$(R)/gf/%.res: $$(B)/cells/$$(basename $$*)/done checks/gf/gfsweep.tcl char/bench.tcl char/corners.tcl cells/$$(basename $$*)/spec.tcl
	@mkdir -p $(@D)
	@tclsh checks/gf/gfsweep.tcl $(basename $*) $(subst .,,$(suffix $*)) $(B)/gf/$(basename $*) $(call GF_SWEEP_N,$(basename $*)) > $@ 2> $(@:.res=.err) || \
	  echo "FAIL gf_sweep cell/$(basename $*) $(subst .,,$(suffix $*)): bench error (see $(@:.res=.err))" > $@

# mutant: the plain transmission-gate mux (A0 A1 S X renamed CLK0 CLK1 SEL CLK) must fail the sweep
$(R)/harness/gf_plainmux.res: $(B)/cells/octim_sc18__mux2tg_1/done $(B)/cells/octim_sc18__clkmux2gf_1/done checks/gf/gfsweep.tcl
	@mkdir -p $(@D) $(B)/harness/gf_plainmux
	@sed -e 's/octim_sc18__mux2tg_1/octim_sc18__clkmux2gf_1/g' -e 's/\bA0\b/CLK0/g' -e 's/\bA1\b/CLK1/g' -e 's/\bS\b/SEL/g' -e 's/\bX\b/CLK/g' \
	  $(B)/cells/octim_sc18__mux2tg_1/octim_sc18__mux2tg_1_c.spice > $(B)/harness/gf_plainmux/mutant.spice
	@r=$$(OCTIM_PEX=$(B)/harness/gf_plainmux/mutant.spice tclsh checks/gf/gfsweep.tcl octim_sc18__clkmux2gf_1 tt $(B)/harness/gf_plainmux/run 20 2>&1 | tail -1); \
	 case "$$r" in FAIL*runt*) echo "PASS mutant_gf_plainmux octim_sc18__clkmux2gf_1: a plain mux caught by the sweep ($$(echo $$r | cut -c1-160))";; \
	   *) echo "FAIL mutant_gf_plainmux octim_sc18__clkmux2gf_1: not caught ($$r)";; esac > $@

# mutant: the drive-4 tt sweep judged again against a model whose stage 2 takes the rising edge
# (the Verilog no longer the cell) must fail the comparison with the model (and nothing else)
$(R)/harness/gf_model.res: $(R)/gf/octim_sc18__clkmux2gf_4.tt.res cells/octim_sc18__clkmux2gf_4/octim_sc18__clkmux2gf_4.v checks/gf/gfsweep.tcl
	@mkdir -p $(@D) $(B)/harness/gf_model
	@sed 's/always @(negedge CLK0 or negedge RESET_B)/always @(posedge CLK0 or negedge RESET_B)/' cells/octim_sc18__clkmux2gf_4/octim_sc18__clkmux2gf_4.v > $(B)/harness/gf_model/mutant.v
	@cp $(B)/gf/octim_sc18__clkmux2gf_4/tt.spice $(B)/gf/octim_sc18__clkmux2gf_4/tt.spice.log $(B)/gf/octim_sc18__clkmux2gf_4/tt.dat $(B)/harness/gf_model/ 2>/dev/null; \
	 if cmp -s $(B)/harness/gf_model/mutant.v cells/octim_sc18__clkmux2gf_4/octim_sc18__clkmux2gf_4.v; then echo "FAIL mutant_gf_model clkmux2gf_4: the model was not changed by the mutation"; \
	 else r=$$(GF_REUSE=1 OCTIM_VMODEL=$(B)/harness/gf_model/mutant.v tclsh checks/gf/gfsweep.tcl octim_sc18__clkmux2gf_4 tt $(B)/harness/gf_model $(call GF_SWEEP_N,octim_sc18__clkmux2gf_4) 2>&1 | tail -1); \
	   case "$$r" in "FAIL gf_sweep"*" 0 runts, 0 follow/stop failures, "[1-9]*" windows off the Verilog model"*) echo "PASS mutant_gf_model clkmux2gf_4: a model with stage 2 on the rising edge caught ($$(echo $$r | cut -c1-200))";; \
	     *) echo "FAIL mutant_gf_model clkmux2gf_4: not caught ($$(echo $$r | cut -c1-200))";; esac; fi > $@

# the schematic against the Verilog model: the drive-1 sweep (200 toggles) at tt on the xschem
# netlist (the LVS step's, build/cells/<cell>/lvs/<cell>_schem.spice), the same judgement
$(R)/gf/%.schematic.res: $$(B)/cells/$$*/done $(R)/cells/%.lvs.res checks/gf/gfsweep.tcl char/bench.tcl cells/$$*/$$*.v
	@mkdir -p $(@D)
	@OCTIM_PEX=$(B)/cells/$*/lvs/$*_schem.spice tclsh checks/gf/gfsweep.tcl $* tt $(B)/gf/$*.schematic $(call GF_SWEEP_N,$*) 2> $(@:.res=.err) | \
	  sed 's/^\(PASS\|FAIL\) gf_sweep cell\/\(\S*\) tt:/\1 gf_schematic cell\/\2 tt (xschem netlist):/' > $@; \
	 [ -s $@ ] || echo "FAIL gf_schematic cell/$* tt: bench error (see $(@:.res=.err))" > $@

GF_SWEEP_RES := $(foreach c,$(GF_CELLS),$(foreach k,$(CORNERS),$(R)/gf/$(c).$(k).res)) \
                $(if $(filter octim_sc18__clkmux2gf_1,$(GF_CELLS)),$(R)/harness/gf_plainmux.res $(R)/gf/octim_sc18__clkmux2gf_1.schematic.res) \
                $(if $(filter octim_sc18__clkmux2gf_4,$(GF_CELLS)),$(R)/harness/gf_model.res)

# the same function from kit cells at the same drive and load, through the Liberty bench (tt)
GF_KIT_CELLS := $(addprefix sky130_fd_sc_hd__,dfrtp_1 dlclkp_1 or2_1 nor3_1 inv_1 clkbuf_1 clkbuf_4 clkbuf_16)
$(B)/kit_gf/%.tt.dict: $(foreach c,$(GF_KIT_CELLS),$(B)/kit/$(c)/done) char/kit_gf.tcl char/clkmux_bench.tcl char/bench.tcl cells/$$*/spec.tcl
	@mkdir -p $(@D)
	@tclsh char/kit_gf.tcl $(lastword $(subst _, ,$*)) tt $$(echo 'puts [dict get [source cells/$*/spec.tcl] load_ff]' | tclsh) $@ > $(@:.dict=.log) 2>&1 || \
	  { echo "kit_gf $* failed: $$(tail -1 $(@:.dict=.log))"; rm -f $@; }
GF_KIT := $(foreach c,$(GF_CELLS),$(B)/kit_gf/$(c).tt.dict)

reports/clkmux_gf.md: $(GF_SWEEP_RES) $(FORMAL_RES) $(GF_KIT) $(foreach k,$(CORNERS),$(foreach c,$(GF_CELLS),$(B)/char/$(k)/$(c).lib $(R)/views/resim.$(k).$(c).res)) \
                      $(foreach c,$(GF_CELLS),$(R)/cells/$(c).lvs.res $(R)/cells/$(c).magic_drc.res $(R)/cells/$(c).klayout_drc.res) checks/gf/report.tcl checks/gf/cpu.tcl
	@tclsh checks/gf/report.tcl $(GF_CELLS) > $@
$(R)/gf/report.res: reports/clkmux_gf.md
	@mkdir -p $(@D)
	@if grep -q "^| " $< && ! grep -q "missing" $<; then echo "PASS gf_report reports/clkmux_gf.md: written from the sweep, the Liberty bench, the kit cells' bench and the proof"; \
	 else echo "FAIL gf_report reports/clkmux_gf.md: figures missing ($$(grep -c missing $<) lines)"; fi > $@

EXTRA_RES += $(GF_SWEEP_RES) $(R)/gf/report.res
check-gf: $(GF_SWEEP_RES) $(R)/gf/report.res
.PHONY: check-gf

# the clock muxes' Liberty groups come from char/clkmux.tcl and its bench (char/char.tcl routes them);
# their re-simulation (char/verify_clkmux.tcl) runs that bench's running-clocks transient
$(foreach k,$(CORNERS),$(foreach c,$(GF_CELLS),$(B)/char/$(k)/$(c).lib)): char/clkmux.tcl char/clkmux_bench.tcl
$(foreach k,$(CORNERS),$(foreach c,$(GF_CELLS),$(R)/views/resim.$(k).$(c).res)): char/clkmux_bench.tcl
