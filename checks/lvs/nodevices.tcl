# Device-less cells (tap, fill): the extracted netlist holds no device and its ports are exactly
# the schematic's pins. Prints one result line.
# usage: tclsh nodevices.tcl LAYOUT.spice SCHEM.sch CELL SUBJECT
lassign $argv lay sch cell subj
if {![file exists $lay]} { puts "FAIL lvs $subj: no layout netlist"; exit 0 }
set f [open $lay]; set net [read $f]; close $f
set f [open $sch]; set s [read $f]; close $f
set pins [lsort [regexp -all -inline -line {^C \{(?:ipin|opin|iopin)\.sym\}.*lab=([^\} ]+)} $s]]
set want {}
foreach {- p} [regexp -all -inline -line {^C \{(?:ipin|opin|iopin)\.sym\}.*lab=([^\} ]+)} $s] { lappend want $p }
if {![regexp -line "^\\.subckt $cell (.*)\$" $net -> ports]} { puts "FAIL lvs $subj: no subcircuit $cell"; exit 0 }
set devs [regexp -all -inline -line {^[XMRCD][^ ]* .*$} $net]
if {[llength $devs]} {
    puts "FAIL lvs $subj: devices [llength $devs]!=0"
} elseif {[lsort $ports] ne [lsort $want]} {
    puts "FAIL lvs $subj: pins [lsort $ports] != schematic [lsort $want]"
} else {
    puts "PASS lvs $subj: no devices, pins [lsort $ports]"
}
