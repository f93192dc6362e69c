# Magic batch mutant: in a copy of a built cell, swap the labels of two input pins (A0 <-> A1),
# then extract for LVS and the R+C netlist (for the functional simulation).
# env: OCTIM_ROOT, OCTIM_MAG (source .mag), OCTIM_OUT, OCTIM_PINS ("A0 A1")
source $::env(OCTIM_ROOT)/pcells/magic_util.tcl
set src $::env(OCTIM_MAG)
set cell [file rootname [file tail $src]]
lassign $::env(OCTIM_PINS) a b
file mkdir $::env(OCTIM_OUT)
set f [open $src]; set text [read $f]; close $f
set n [regsub -all -line "^(rlabel \\S+ \[-0-9 \]+ 0 )($a|$b)\$" $text "\\1@@\\2" text]
set text [string map [list "@@$a" $b "@@$b" $a] $text]
set f [open $::env(OCTIM_OUT)/$cell.mag w]; puts -nonewline $f $text; close $f
puts "swapped $n labels"
cd $::env(OCTIM_OUT)
load $cell
extract_pex $cell
extract_lvs $cell
quit -noprompt
