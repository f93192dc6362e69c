#!/bin/sh
# Mutant test: a copy of the library LEF with one rectangle of pin PIN of CELL moved 5 um right
# must fail the LEF check for that cell with "off its". Prints one result line.
# usage: lef_mutant.sh LIB.lef CELL PIN
lef=$1; c=$2; pin=$3; out=build/harness/lef_move/$c
rm -rf "$out"; mkdir -p "$out"
awk -v c="$c" -v p="$pin" '
  $1=="MACRO" {m=($2==c)} $1=="PIN" {q=(m && $2==p)}
  q && $1=="RECT" && !done { printf "        RECT %.3f %.3f %.3f %.3f ;\n", $2+5, $3, $4+5, $5; done=1; next } {print}' "$lef" > "$out/mut.lef"
cmp -s "$lef" "$out/mut.lef" && { echo "FAIL mutant_lef_move $c: nothing moved"; exit 0; }
klayout -b -r checks/views/lefcheck.py -rd lef="$out/mut.lef" -rd gdsdir=build/cells -rd out="$out/res.txt" > "$out/klayout.log" 2>&1
r=$(grep "cell/$c:" "$out/res.txt")
case "$r" in
  FAIL*"off its"*) echo "PASS mutant_lef_move $c: caught ($(echo $r | cut -c1-120))";;
  *) echo "FAIL mutant_lef_move $c: not caught ($r)";;
esac
