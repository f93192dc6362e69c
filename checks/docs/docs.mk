# Figures in the prose (README.md, char/README.md, cells/README.md and every other *.md no rule
# writes, `figures.tcl -list`): each one checked against the file that makes it, a design fact
# written in its source file, or from a named run (checks/docs/figures.tcl says how to tag them).
# The files the tags read are prerequisites, so a report or netlist they name is remade first.
# Mutants: tests/cases/docs/*.md, each with the result it must give (stale figures must FAIL).
DOC_MD    := $(shell tclsh checks/docs/figures.tcl -list)
DOC_CASES := $(wildcard tests/cases/docs/*.md)
DOC_SRC   := $(shell tclsh checks/docs/figures.tcl -sources $(DOC_MD) $(DOC_CASES))
$(R)/docs/figures.res: $(DOC_MD) $(DOC_SRC) checks/docs/figures.tcl
	@mkdir -p $(@D)
	@tclsh checks/docs/figures.tcl $(DOC_MD) > $@ 2> $(@:.res=.err) || \
	  echo "FAIL docs_figures all: checks/docs/figures.tcl stopped, see $(@:.res=.err)" >> $@
$(R)/harness/docs.%.res: tests/cases/docs/%.md $(DOC_SRC) checks/docs/figures.tcl
	@mkdir -p $(@D)
	@tclsh checks/docs/figures.tcl -case $< > $@ 2> $(@:.res=.err) || \
	  echo "FAIL mutant_docs_figures $<: checks/docs/figures.tcl stopped, see $(@:.res=.err)" > $@
EXTRA_RES += $(R)/docs/figures.res $(foreach c,$(DOC_CASES),$(R)/harness/docs.$(basename $(notdir $(c))).res)
