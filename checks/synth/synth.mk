# Synthesis with our Liberty (checks/synth): Yosys `abc -liberty` on the tt Liberty maps a
# combinational design of tests/cases/synth, a SAT miter proves it equal to the RTL (a swapped-cell
# mutant must fail), and OpenROAD's repair_design buffers it with the data buffers (a mutant with
# the buffers dont_use must stop with RSZ-0022). About 20 s in all.
SYNTH_DESIGNS := alu16
SYNTH_LIB     := lib/$(call LIBNAME,tt)
$(R)/synth/%.res: tests/cases/synth/%.v $(SYNTH_LIB) lib/octim_sc18.v checks/synth/synth.tcl
	@mkdir -p $(@D) $(B)/synth/$*
	@tclsh checks/synth/synth.tcl $* $< $(SYNTH_LIB) lib/octim_sc18.v $(B)/synth/$* > $@ 2> $(B)/synth/$*/synth.err || \
	  echo "FAIL synth_map $*: runner error, see $(B)/synth/$*/synth.err" > $@
# repair_design: the mapped netlist gets data buffers (normal) or stops without them (mutant)
$(R)/synth/%.repair.res: $(R)/synth/%.res lib/octim_sc18.lef checks/synth/repair.tcl
	@o=$(B)/synth/$*; $(ENV) TOP=$* NET=$$o/$*.mapped.v LIB=$(SYNTH_LIB) MUTANT=0 openroad -no_init -exit checks/synth/repair.tcl > $$o/repair.log 2>&1; \
	 b0=$$(awk '/^OCTIM buffers_before/ {print $$3}' $$o/repair.log); b1=$$(awk '/^OCTIM buffers_after/ {print $$3}' $$o/repair.log); \
	 if [ -n "$$b1" ] && [ "$$b1" -gt "$${b0:-0}" ] && ! grep -q "RSZ-0022" $$o/repair.log; then \
	   echo "PASS synth_repair $*: repair_design (max fanout 4) inserted $$((b1 - b0)) data buffers (octim_sc18__buf_*)"; \
	 else echo "FAIL synth_repair $*: buffers '$$b0' -> '$$b1' (see $$o/repair.log)"; fi > $@
$(R)/harness/synth_repair.%.res: $(R)/synth/%.res lib/octim_sc18.lef checks/synth/repair.tcl
	@mkdir -p $(@D)
	@o=$(B)/synth/$*; $(ENV) TOP=$* NET=$$o/$*.mapped.v LIB=$(SYNTH_LIB) MUTANT=1 openroad -no_init -exit checks/synth/repair.tcl > $$o/repair_mutant.log 2>&1; \
	 if grep -q "RSZ-0022" $$o/repair_mutant.log; then echo "PASS mutant_synth_repair $*: with the data buffers dont_use, repair_design stops with RSZ-0022"; \
	 else echo "FAIL mutant_synth_repair $*: repair_design without data buffers did not stop (see $$o/repair_mutant.log)"; fi > $@
EXTRA_RES += $(foreach d,$(SYNTH_DESIGNS),$(R)/synth/$(d).res $(R)/synth/$(d).repair.res $(R)/harness/synth_repair.$(d).res)
