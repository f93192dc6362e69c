# Shared pieces of every ngspice bench (functional, comparison, swing, characterisation,
# re-simulation): the corners, a readable copy of an extracted netlist, the deck header.
source [file join [file dirname [info script]] corners.tcl]

# copy a Magic netlist into dir (continuation lines joined, Magic's "**FLOATING" marks dropped:
# ngspice cannot read them); the copy is named after this process, as benches of one cell at two
# corners may share dir. Returns {path ports-of-cell}
proc bench_netlist {src dir cell} {
    set f [open $src]; set t [regsub -all { \*\*FLOATING} [string map {"\n+" " "} [read $f]] {}]; close $f
    # Magic writes a diode's area and perimeter in 1e-12 um2 and 1e-6 um even with `ext2spice
    # scale off`; the kit models (.option scale=1.0u) read um2 and um
    set lines {}
    foreach l [split $t \n] {
        if {[regexp {^X\S* .* sky130_fd_pr__diode_\S+ perim=(\S+) area=(\S+)$} $l -> pj ar]} {
            set l [regsub { perim=\S+ area=\S+$} $l [format " perim=%.6g area=%.6g" [expr {$pj * 1e-6}] [expr {$ar * 1e-12}]]]
        }
        lappend lines $l
    }
    set t [join $lines \n]
    file mkdir $dir
    set net [file join $dir [file rootname [file tail $src]].[pid].spice]
    set f [open $net w]; puts -nonewline $f $t; close $f
    if {![regexp -line "^\\.subckt $cell (.*)\$" $t -> ports]} { set ports {} }
    return [list $net $ports]
}

# models, netlist, temperature and the four supplies of a corner, written to an open deck
proc bench_header {f corner net} {
    set c [dict get $::octim_corners $corner]
    set vdd [dict get $c vdd]
    puts $f ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice [dict get $c lib]"
    puts $f ".include $net\n.temp [dict get $c temp]"
    puts $f "Vpwr VPWR 0 $vdd\nVpb VPB 0 $vdd\nVgnd VGND 0 0\nVnb VNB 0 0"
}
