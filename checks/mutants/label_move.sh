#!/bin/sh
# Mutant test: pin A's label moved onto the output net in a copy of a built cell; LVS against the
# cell's schematic must fail on nets/pins. Prints one result line.
# usage: label_move.sh CELL OUTPIN
c=$1; to=$2; out=build/harness/label_move/$c
rm -rf "$out"; mkdir -p "$out"
OCTIM_ROOT=$PWD OCTIM_MAG=build/cells/$c/$c.mag OCTIM_OUT=$out OCTIM_TO=$to \
  magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" checks/mutants/label_move.tcl > "$out/magic.log" 2>&1
grep -q "moved 1 label" "$out/magic.log" || { echo "FAIL mutant_label_move $c: label A not moved"; exit 0; }
r=$(./checks/lvs/lvs.sh "$out/$c.spice" cells/$c/$c.sch $c "$out/lvs")
case "$r" in
  FAIL*property*) echo "FAIL mutant_label_move $c: only a property error ($r)";;
  FAIL*)          echo "PASS mutant_label_move $c: caught ($r)";;
  *)              echo "FAIL mutant_label_move $c: LVS still matches ($r)";;
esac
