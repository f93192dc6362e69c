# Kit-copy cases (issue 18): every row of the shared c-kit-embed cases (make_case.py and cases.tsv
# read in place from ../shared/cases; a missing ../shared is a FAIL line, not a skip) and of our
# tests/cases/xor/cases.tsv is written under build/ by its make_case.py and put through the
# kit-copy check (checks/xor/xor_kit.py, the one that judges our cells); each row's verdict must be
# the expected one (checks/xor/kit_cases.tcl: one result line a row; one KLayout run in all).
KIT_EMBED   := ../shared/cases/c-kit-embed
KITCASE_SRC := checks/xor/kit_cases.tcl checks/xor/kit_cases.py checks/xor/gen_rows.py checks/xor/xor_kit.py tests/cases/xor/cases.tsv tests/cases/xor/make_case.py
# whether ../shared holds the cases, as a file rewritten only when that changes (so the result is
# remade when ../shared appears or goes), and the shared files themselves when they are there
KIT_EMBED_STATE := $(B)/harness/kit_embed.state
$(shell mkdir -p $(B)/harness; s=$(if $(wildcard $(KIT_EMBED)/cases.tsv),present,missing); \
  echo $$s | cmp -s - $(KIT_EMBED_STATE) || echo $$s > $(KIT_EMBED_STATE))
kit_embed_src = $(KIT_EMBED_STATE) $(wildcard $(KIT_EMBED)/cases.tsv $(KIT_EMBED)/make_case.py)

$(R)/harness/kit_embed.res: $(KITCASE_SRC) $(kit_embed_src)
	@mkdir -p $(@D)
	@tclsh checks/xor/kit_cases.tcl $(B)/harness/kit_embed $(KIT_GDS) \
	   c-kit-embed $(KIT_EMBED)/cases.tsv $(KIT_EMBED)/make_case.py \
	   cases/xor tests/cases/xor/cases.tsv tests/cases/xor/make_case.py > $@ 2>&1 || \
	 echo "FAIL kit_embed all: kit_cases.tcl error ($$(tail -1 $@))" > $@
EXTRA_RES += $(R)/harness/kit_embed.res
