#!/bin/bash
# Yosys maps tests/cases/abc_equiv/alu.v onto our tt Liberty as a new user would (dfflibmap for
# the flops, abc -liberty for the logic) and the mapped netlist is proved equal to the RTL:
# gold = the RTL, gate = the mapped netlist with the cells' Verilog models (lib/octim_sc18.v);
# both flattened, asynchronous resets made synchronous and every flop started at 0, a miter written
# as AIGER, and yosys-abc's dsec proves its output never rises. One result line per run.
# usage: abc_equiv.sh LIB MODELS OUTDIR [MUTANT]   (MUTANT=1: swap the first nand2 for a nor2 in the
# mapped netlist; the proof must then fail)
lib=$1; models=$2; out=$3; mutant=${4:-0}
rtl=tests/cases/abc_equiv/alu.v
subj=abc_equiv/alu; [ "$mutant" = 1 ] && subj=abc_equiv/alu_mutant
mkdir -p "$out"; export TMPDIR=/tmp
fail() { echo "FAIL synth_equiv $subj: $1"; exit 0; }
# 1. map: dfflibmap, abc -liberty (an assertion or error in either ends the run)
yosys -q -l "$out/map.log" -p "read_verilog $rtl; synth -flatten -top alu; dfflibmap -liberty $lib; abc -liberty $lib; opt_clean; stat -liberty $lib; write_verilog -noattr $out/alu_mapped.v" > "$out/map.out" 2>&1 \
  || fail "mapping failed ($(grep -m1 -iE 'error|assert' "$out/map.log" "$out/map.out" | head -c 200))"
cells=$(awk '$NF=="cells" {n=$1} END {print n}' "$out/map.log")
ff=$(grep -cE "octim_sc18__dff" "$out/alu_mapped.v")
generic=$(grep -cE '\$_|\$(and|or|xor|not|mux|dff)' "$out/alu_mapped.v")
[ "$generic" = 0 ] || fail "$generic generic cells left unmapped"
[ "$ff" -ge 25 ] || fail "only $ff library flops after dfflibmap (25 expected)"
gate=$out/alu_mapped.v
if [ "$mutant" = 1 ]; then
  gate=$out/alu_mutant.v
  awk '!d && /octim_sc18__nand2_1 /{sub(/octim_sc18__nand2_1 /,"octim_sc18__nor2_1 "); d=1} {print}' "$out/alu_mapped.v" > "$gate"
  cmp -s "$gate" "$out/alu_mapped.v" && fail "mutant: no nand2_1 to swap"
fi
# 2. miter and proof
yosys -q -l "$out/miter.log" -p "
  read_verilog $rtl; hierarchy -top alu; proc; flatten; rename alu gold; design -stash gold
  read_verilog $models; read_verilog $gate; hierarchy -top alu; proc; flatten; rename alu gate; design -stash gate
  design -copy-from gold -as gold gold; design -copy-from gate -as gate gate
  miter -equiv -flatten gold gate miter; hierarchy -top miter
  async2sync; opt -fast; techmap; opt -fast; setundef -undriven -zero; setundef -init -zero; dffunmap; aigmap
  write_aiger -zinit -map $out/miter.map $out/miter.aig" > "$out/miter.out" 2>&1 || fail "miter failed (see $out/miter.log)"
# the miter must hold both designs' flops (25 each) and logic: an empty miter proves nothing
read -r _ _ _ lat _ ands < <(head -1 "$out/miter.aig")
[ "${lat:-0}" -ge 50 ] && [ "${ands:-0}" -gt 0 ] || fail "miter holds $lat latches and $ands AND gates (50 latches expected)"
yosys-abc -c "read $out/miter.aig; strash; dprove" > "$out/dprove.log" 2>&1
if grep -qE "Networks are equivalent|Property proved" "$out/dprove.log"; then
  echo "PASS synth_equiv $subj: $cells cells ($ff flops) mapped by dfflibmap + abc -liberty, proved equal to the RTL (yosys-abc dprove)"
else
  fail "not proved equal: $(grep -m1 -iE 'not equivalent|fail|counter|undecided' "$out/dprove.log" | head -c 200) ($cells cells)"
fi
