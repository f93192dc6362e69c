#!/bin/bash
# Mutant test: a copy of a Liberty file with every cell_rise delay of CELL halved must fail both
# the equality check against the committed file and the re-simulation check (on cell_rise).
# usage: lib_mutant.sh LIB CELL CORNER
lib=$1; c=$2; k=$3; out=build/harness/lib_halve/$c
rm -rf "$out"; mkdir -p "$out"
tclsh <(cat <<'TCL'
lassign $argv in c out
set f [open $in]; set t [read $f]; close $f
set s [string first "cell (\"$c\")" $t]
set e [string first "\n  cell (" $t [expr {$s + 1}]]; if {$e < 0} { set e [string length $t] }
set body [string range $t $s $e]
# halve the numbers of the values of each cell_rise group
set new ""; set pos 0
while {[set g [string first "cell_rise (" $body $pos]] >= 0} {
    set v0 [expr {[string first "values (" $body $g] + 8}]
    set v1 [string first ")" $body $v0]
    append new [string range $body $pos [expr {$v0 - 1}]]
    append new [subst -nobackslashes -novariables [regsub -all {[0-9]+\.[0-9]+} [string range $body $v0 [expr {$v1 - 1}]] {[format %.5f [expr {\0 / 2.0}]]}]]
    set pos $v1
}
append new [string range $body $pos end]
set f [open $out w]; puts -nonewline $f [string replace $t $s $e $new]; close $f
TCL
) "$lib" "$c" "$out/mut.lib"
cmp -s "$lib" "$out/mut.lib" && { echo "FAIL mutant_lib_halve $c: nothing changed"; exit 0; }
eq=$(cmp -s "$out/mut.lib" "lib/$(basename "$lib")" && echo same || echo differs)
r=$(tclsh char/verify_arc.tcl "$out/mut.lib" "$c" "$k" "$out/resim")
case "$eq:$r" in
  differs:FAIL*cell_rise*) echo "PASS mutant_lib_halve $c: equality check differs and re-simulation fails ($(echo "$r" | cut -c1-110))";;
  *) echo "FAIL mutant_lib_halve $c: not caught (equality: $eq; $r)";;
esac
