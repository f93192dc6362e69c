# Shared pieces of every ngspice bench (functional, comparison, swing, characterisation,
# re-simulation): the corners, a readable copy of an extracted netlist, the deck header.
source [file join [file dirname [info script]] corners.tcl]

# copy a Magic netlist into dir (continuation lines joined, Magic's "**FLOATING" marks dropped:
# ngspice cannot read them); the copy is named after this process, as benches of one cell at two
# corners may share dir. Returns {path ports-of-cell}
proc bench_netlist {src dir cell} {
    set f [open $src]; set t [regsub -all { \*\*FLOATING} [string map {"\n+" " "} [read $f]] {}]; close $f
    file mkdir $dir
    set net [file join $dir [file rootname [file tail $src]].[pid].spice]
    set f [open $net w]; puts -nonewline $f $t; close $f
    if {![regexp -line "^\\.subckt $cell (.*)\$" $t -> ports]} { set ports {} }
    return [list $net $ports]
}

# the simulation netlist of a cell, the one place benches find it: the R+C netlist
# <cell>_pex.spice under build/cells/<cell>/ (a kit cell's under build/kit/<cell>/). OCTIM_NETLIST=c
# picks the C-only reference <cell>_c.spice instead, to measure what R changes (no check sets it).
proc sim_netlist {root cell} {
    set dir [file join $root build [expr {[string match sky130_* $cell] ? "kit" : "cells"}] $cell]
    set k [expr {[info exists ::env(OCTIM_NETLIST)] ? $::env(OCTIM_NETLIST) : "pex"}]
    return [file join $dir ${cell}_$k.spice]
}

# models, netlist, temperature and the four supplies of a corner, written to an open deck
proc bench_header {f corner net} {
    set c [dict get $::octim_corners $corner]
    set vdd [dict get $c vdd]
    puts $f ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice [dict get $c lib]"
    puts $f ".include $net\n.temp [dict get $c temp]"
    puts $f "Vpwr VPWR 0 $vdd\nVpb VPB 0 $vdd\nVgnd VGND 0 0\nVnb VNB 0 0"
}
