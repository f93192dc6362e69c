#!/bin/sh
# Mutant test on LVS: damage a copy of a PCell case's test schematic and require netgen to fail
# for the right reason. Prints one result line, exits 0.
# usage: lvs_sch_mutant.sh KIND CASE    KIND: wchange (W x 1.1 -> property error)
#                                              swap    (D and G of M1 swapped -> net/device mismatch)
kind=$1; c=$2; out=build/harness/lvs_$kind/$c; cell=case_$c
rm -rf "$out"; mkdir -p "$out"
tclsh checks/lvs/mksch.tcl tests/cases/pcells/$c.tcl "$out/good.sch" || { echo "FAIL mutant_lvs_$kind $c: no schematic"; exit 0; }
case $kind in
  wchange) awk '/^C \{.*symbols\// && !done { match($0, / W=[0-9.]+/); w=substr($0, RSTART+3, RLENGTH-3);
                  sub(/ W=[0-9.]+/, sprintf(" W=%g", w*1.1)); done=1 } {print}' "$out/good.sch" > "$out/$cell.sch"
           want=property;;
  swap)    sed -e 's/name=l_M1_D \(.*\)lab=\([^}]*\)}/name=l_M1_D \1lab=@G@}/' \
               -e 's/name=l_M1_G \(.*\)lab=\([^}]*\)}/name=l_M1_G \1lab=@D@}/' "$out/good.sch" > "$out/tmp.sch"
           d=$(sed -n 's/.*name=l_M1_D .*lab=\([^}]*\)}.*/\1/p' "$out/good.sch")
           g=$(sed -n 's/.*name=l_M1_G .*lab=\([^}]*\)}.*/\1/p' "$out/good.sch")
           sed -e "s/lab=@G@}/lab=$g}/" -e "s/lab=@D@}/lab=$d}/" "$out/tmp.sch" > "$out/$cell.sch"
           want=topology;;
  *) echo "FAIL mutant_lvs_$kind $c: unknown kind"; exit 0;;
esac
if cmp -s "$out/good.sch" "$out/$cell.sch"; then echo "FAIL mutant_lvs_$kind $c: mutation changed nothing"; exit 0; fi
r=$(./checks/lvs/lvs.sh build/pcells/$c/$cell.spice "$out/$cell.sch" $cell "$out")
case "$want:$r" in
  property:FAIL*property*) echo "PASS mutant_lvs_$kind $c: caught ($r)";;
  topology:FAIL*property*) echo "FAIL mutant_lvs_$kind $c: only a property error ($r)";;
  topology:FAIL*)          echo "PASS mutant_lvs_$kind $c: caught ($r)";;
  *)                       echo "FAIL mutant_lvs_$kind $c: not caught as $want ($r)";;
esac
