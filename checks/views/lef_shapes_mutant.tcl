# Mutant test of checks/views/lef_shapes.tcl: two damaged copies of the library LEF must fail it for
# CELL: one without the first OBS rectangle (mklef puts the pin shapes it moved there first), one
# without any PORT rectangle of pin PIN. Prints one result line.
# usage: tclsh lef_shapes_mutant.tcl LIB.lef CELLDIR CELL PIN OUTDIR
lassign $argv lib celldir cell pin out
file mkdir $out
set h [open $lib]; set lines [split [read $h] \n]; close $h

# the library's lines with the RECT lines of CELL for which [test section] holds dropped (all of
# them when all is 1, else the first); section is "obs" or the pin's name
proc damage {lines cell test all} {
    set out {}; set in 0; set sec ""; set done 0
    foreach l $lines {
        if {$l eq "MACRO $cell"} { set in 1 }
        if {$l eq "END $cell"} { set in 0 }
        if {$in && [regexp {^  PIN (\S+)$} $l -> p]} { set sec $p }
        if {$in && $l eq "  OBS"} { set sec obs }
        if {$in && [regexp {^\s+RECT } $l] && [{*}$test $sec] && ($all || !$done)} { set done 1; continue }
        lappend out $l
    }
    return $out
}

# run the check on a copy, return its line for CELL
proc check_copy {name lines} {
    global out celldir cell
    set f [file join $out $name.lef]
    set h [open $f w]; puts -nonewline $h [join $lines \n]; close $h
    set r [exec tclsh [file join [file dirname [info script]] lef_shapes.tcl] $f $celldir $cell]
    return [string trim $r]
}

set a [check_copy obs_drop [damage $lines $cell {string equal obs} 0]]
set b [check_copy port_drop [damage $lines $cell [list string equal $pin] 1]]
set orig [check_copy orig $lines]
if {[string match "PASS*" $orig] && [string match "FAIL*missing*" $a] && [string match "FAIL*$pin has no PORT shape*" $b]} {
    puts "PASS mutant_lef_shapes $cell: an OBS shape dropped and $pin's PORT dropped both caught"
} else {
    puts "FAIL mutant_lef_shapes $cell: not caught (original: [string range $orig 0 80] / obs: [string range $a 0 80] / port: [string range $b 0 80])"
}
