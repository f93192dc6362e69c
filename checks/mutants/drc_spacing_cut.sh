#!/bin/sh
# Mutant test: an li1 spacing cut below li.3 in a copy of a PCell case must make both Magic full
# DRC and the kit KLayout deck report li.3. Prints one result line, exits 0.
# usage: drc_spacing_cut.sh CASE   (the case must have been drawn into build/pcells/CASE)
c=$1; out=build/harness/drc_cut/$c
rm -rf "$out"; mkdir -p "$out"
OCTIM_ROOT=$PWD OCTIM_MAG=build/pcells/$c/case_$c.mag OCTIM_OUT=$out \
  magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" checks/mutants/drc_spacing_cut.tcl > "$out/magic.log" 2>&1
m=$(./checks/drc/magic_res.sh "$out/drc_magic.txt" x)
k=$(./checks/drc/klayout.sh "$out/case_$c.gds" "case_$c" "$out" x)
case "$m" in FAIL*li.3*) mo=1;; *) mo=0;; esac
case "$k" in FAIL*li.3*) ko=1;; *) ko=0;; esac
if [ $mo = 1 ] && [ $ko = 1 ]; then echo "PASS mutant_drc_spacing $c: caught li.3 by Magic and KLayout"
else echo "FAIL mutant_drc_spacing $c: not caught as li.3 (magic: $m | klayout: $k)"; fi
