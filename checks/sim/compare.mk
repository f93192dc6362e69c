# Duty-cycle distortion for reports/compare_kit.md (`make compare`): every clock cell of ours (the
# clock inverters, buffers and muxes; not the data, logic, sequential or row cells) at its rated load, one ngspice run per corner for all of them
# (checks/sim/compare_dcd.tcl, about 1 min of one core per corner).
CLOCK_CELLS := $(foreach c,$(CELLS),$(if $(shell grep -lE "kind (clkinv|clkbuf|mux2tg|mux2ci|mux2gdi|mux2i|mux4tg)( |$$)" cells/$(c)/spec.tcl),$(c)))
DCD_RUNS    := $(foreach k,$(CORNERS),$(B)/compare/dcd.$(k).dict)
$(B)/compare/dcd.%.dict: $(foreach c,$(CLOCK_CELLS),$(B)/cells/$(c)/done) checks/sim/compare_dcd.tcl char/bench.tcl char/corners.tcl \
                         $(foreach c,$(CLOCK_CELLS),cells/$(c)/spec.tcl)
	@mkdir -p $(@D)
	@tclsh checks/sim/compare_dcd.tcl $* $@ $(CLOCK_CELLS) > /dev/null 2> $(@:.dict=.err) || { cat $(@:.dict=.err); rm -f $@; }
compare: $(DCD_RUNS) $(B)/tools.ok
