#!/bin/bash
# Block LVS: the Magic extraction of the merged block against the block's Verilog (power pins from
# the final netlist) with every cell's SPICE from its xschem schematic. One result line.
# usage: lvs.sh BLOCKDIR DESIGN CELL...
d=$1; top=$2; shift 2
RC=$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc
REPO=$(pwd)
mkdir -p "$d/sch"
: > "$d/cells.spice"
for c in "$@"; do
  xschem -n -s -q -x --rcfile "$RC" --tcl "set lvs_netlist 1; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$REPO/pcells" \
    -o "$d/sch" -N "$c.spice" "cells/$c/$c.sch" </dev/null > "$d/sch/$c.log" 2>&1
  [ -s "$d/sch/$c.spice" ] || { echo "FAIL block_lvs $top: no schematic netlist for $c"; exit 0; }
  cat "$d/sch/$c.spice" >> "$d/cells.spice"
done
cat > "$d/lvs.tcl" <<TCL
set lay [readnet spice $d/${top}_layout.spice]
set src [readnet spice $d/cells.spice]
readnet verilog $d/${top}_pwr.v \$src
lvs "\$lay $top" "\$src $top" $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl $d/lvs.txt -json
TCL
netgen -batch source "$d/lvs.tcl" > "$d/netgen.log" 2>&1
python3 checks/lvs/lvs_judge.py "$d/lvs.json" "$top" | sed "s/^\(PASS\|FAIL\) lvs /\1 block_lvs /"
