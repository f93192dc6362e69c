#!/bin/bash
# Mutant test: the only contact of a node removed in a copy of a cell (checks/mutants/contact_cut.tcl);
# LVS against its schematic must fail on its nets. One result line. usage: contact_cut.sh CELL
c=$1; out=build/harness/contact_cut/$c
rm -rf "$out"; mkdir -p "$out"
OCTIM_ROOT=$PWD OCTIM_MAG=build/cells/$c/$c.mag OCTIM_OUT=$out \
  magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" checks/mutants/contact_cut.tcl > "$out/magic.log" 2>&1
l=$(./checks/lvs/lvs.sh "$out/$c.spice" cells/$c/$c.sch $c "$out/lvs")
case "$l" in
  FAIL*property*|PASS*) echo "FAIL mutant_contact_cut $c: not caught ($l)";;
  FAIL*nets*) echo "PASS mutant_contact_cut $c: caught ($(echo "$l" | cut -c1-100))";;
  *) echo "FAIL mutant_contact_cut $c: not caught for the right reason ($l)";;
esac
