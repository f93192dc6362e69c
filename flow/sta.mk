# flow/sta.tcl on a purely combinational block timed by a virtual clock (tests/cases/sta_virtual:
# no clock port). Placed and routed with flow/run.tcl like the blocks (~5 s), then OpenSTA on its
# SPEF at every corner: the script must finish without an error, time every endpoint against the
# virtual clock and say the clock has no network.
STAV := $(B)/sta_virtual
$(STAV)/done: $(foreach c,$(CELLS),$(B)/cells/$(c)/done) $(foreach f,$(LIB_FILES),lib/$(f)) flow/run.tcl \
              tests/cases/sta_virtual/comb.v tests/cases/sta_virtual/comb.sdc
	@rm -rf $(@D); mkdir -p $(@D)
	@$(ENV) DESIGN=comb SRC=tests/cases/sta_virtual OUT=$(@D) UTIL=0.4 THREADS=1 openroad -exit flow/run.tcl > $(@D)/or.log 2>&1; touch $@
$(R)/flow/sta_virtual.%.res: $(STAV)/done flow/sta.tcl
	@mkdir -p $(@D)
	@l=$(STAV)/sta.$*.log; $(ENV) DESIGN=comb SDC=tests/cases/sta_virtual/comb.sdc OUT=$(STAV) LIB=lib/$(call LIBNAME,$*) \
	   sta -no_init -exit flow/sta.tcl > $$l 2>&1; rc=$$?; \
	 ws=$$(awk '/^OCTIM worst_slack_max/ {print $$3}' $$l); un=$$(awk '/^OCTIM unconstrained/ {print $$3}' $$l); \
	 if [ $$rc -eq 0 ] && ! grep -q "^Error" $$l && [ -n "$$ws" ] && [ "$$un" = "0" ] && grep -q "^OCTIM skew vclk 0.000 virtual clock" $$l \
	    && grep -q "^OCTIM unannotated_loaded 0" $$l; then \
	   echo "PASS sta_virtual comb $*: combinational block on a virtual clock, worst setup slack $$ws ns, nothing unconstrained"; \
	 else echo "FAIL sta_virtual comb $*: rc $$rc, slack '$$ws', unconstrained '$$un' ($$(grep -m1 -E '^(Error|Warning)' $$l))"; fi > $@
EXTRA_RES += $(foreach k,$(CORNERS),$(R)/flow/sta_virtual.$(k).res)
