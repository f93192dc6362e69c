#!/bin/bash
# Mutant test: the inner node of a GDI mux copy cut; LVS against its schematic and the
# functional simulation (tt) of the copy's extracted netlist must both fail. One result line.
# usage: gdi_cut.sh CELL
c=$1; out=build/harness/gdi_cut/$c
rm -rf "$out"; mkdir -p "$out"
OCTIM_ROOT=$PWD OCTIM_MAG=build/cells/$c/$c.mag OCTIM_OUT=$out \
  magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" checks/mutants/gdi_cut.tcl > "$out/magic.log" 2>&1
l=$(./checks/lvs/lvs.sh "$out/$c.spice" cells/$c/$c.sch $c "$out/lvs")
s=$(OCTIM_PEX=$out/${c}_pex.spice tclsh checks/sim/cellsim.tcl $c tt "$out/sim")
case "$l" in FAIL*property*|PASS*) lo=0;; FAIL*) lo=1;; *) lo=0;; esac
case "$s" in FAIL*want*) so=1;; *) so=0;; esac
if [ $lo = 1 ] && [ $so = 1 ]; then echo "PASS mutant_gdi_cut $c: LVS and simulation fail ($(echo "$l" | cut -c1-60); $(echo "$s" | cut -c1-60))"
else echo "FAIL mutant_gdi_cut $c: not caught (lvs: $l | sim: $s)"; fi
