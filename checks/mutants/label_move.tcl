# Magic batch mutant: in a copy of a cell, move the label of input pin A onto the output's shape
# (another net), then extract for LVS. env: OCTIM_MAG (source .mag), OCTIM_OUT, OCTIM_TO (output pin)
source $::env(OCTIM_ROOT)/pcells/magic_util.tcl
set src $::env(OCTIM_MAG)
set cell [file rootname [file tail $src]]
file mkdir $::env(OCTIM_OUT)
set f [open $src]; set text [read $f]; close $f
regexp -line "^rlabel (\\S+) (\[-0-9 \]+) 0 $::env(OCTIM_TO)\$" $text -> tolayer torect
set n [regsub -line "^rlabel \\S+ \[-0-9 \]+ 0 A\$" $text "rlabel $tolayer $torect 0 A" text]
set f [open $::env(OCTIM_OUT)/$cell.mag w]; puts -nonewline $f $text; close $f
puts "moved $n label(s)"
cd $::env(OCTIM_OUT)
load $cell
extract_lvs $cell
quit -noprompt
