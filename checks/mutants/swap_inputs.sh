#!/bin/bash
# Mutant test: A0 and A1 swapped in a copy of a mux cell; LVS against its schematic and the
# functional simulation (tt) of the copy's extracted netlist must both fail. One result line.
# usage: swap_inputs.sh CELL
c=$1; out=build/harness/swap/$c
rm -rf "$out"; mkdir -p "$out"
OCTIM_ROOT=$PWD OCTIM_MAG=build/cells/$c/$c.mag OCTIM_OUT=$out OCTIM_PINS="A0 A1" \
  magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" checks/mutants/swap_inputs.tcl > "$out/magic.log" 2>&1
grep -q "swapped 2 labels" "$out/magic.log" || { echo "FAIL mutant_swap_inputs $c: labels not swapped"; exit 0; }
l=$(./checks/lvs/lvs.sh "$out/$c.spice" cells/$c/$c.sch $c "$out/lvs")
s=$(OCTIM_PEX=$out/${c}_pex.spice tclsh checks/sim/cellsim.tcl $c tt "$out/sim")
case "$l" in FAIL*property*|PASS*) lo=0;; FAIL*) lo=1;; *) lo=0;; esac
case "$s" in FAIL*want*) so=1;; *) so=0;; esac
if [ $lo = 1 ] && [ $so = 1 ]; then echo "PASS mutant_swap_inputs $c: LVS and simulation fail ($(echo "$l" | cut -c1-60); $(echo "$s" | cut -c1-60))"
else echo "FAIL mutant_swap_inputs $c: not caught (lvs: $l | sim: $s)"; fi
