# One comparison figure set: a named arc of one cell (ours or the kit's, or the kit's mux2_1
# driving its clkbuf_16) through checks/sim/compare.tcl at tt.
# usage: tclsh compare_arc.tcl CELL ARC LOAD_FF OUTFILE
#   ARC data: clock on A0, selects at 0, other data at 0 (energy per clock toggle, data Cin)
#       sel:  clock on S (S0 for a mux4), A0 = 0, A1 = 1, others 0 (select Cin)
#   CELL kit_mux2_clkbuf16: sky130_fd_sc_hd__mux2_1 into sky130_fd_sc_hd__clkbuf_16
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
lassign $argv cell arc load out
# netlist file of a cell: ours under build/cells, the kit's under build/kit
proc netlist {c} {
    global root
    if {[string match sky130_* $c]} { return [file join $root build kit $c ${c}_pex.spice] }
    return [file join $root build cells $c ${c}_pex.spice]
}
if {$cell eq "kit_mux2_clkbuf16"} {
    # one file with both kit cells and a wrapper subcircuit
    set net [file rootname $out].net.spice
    file mkdir [file dirname $net]
    set f [open $net w]
    foreach c {sky130_fd_sc_hd__mux2_1 sky130_fd_sc_hd__clkbuf_16} {
        set g [open [netlist $c]]; puts $f [read $g]; close $g
    }
    puts $f ".subckt kit_mux2_clkbuf16 A0 A1 S X VGND VNB VPB VPWR"
    puts $f "X1 A0 A1 S VGND VNB VPB VPWR m sky130_fd_sc_hd__mux2_1"
    puts $f "X2 m VGND VNB VPB VPWR X sky130_fd_sc_hd__clkbuf_16"
    puts $f ".ends"
    close $f
    set mux4 0
} else {
    set net [netlist $cell]
    set mux4 [string match *mux4* $cell]
}
if {$mux4} {
    set static [dict get {data {S0 0 S1 0 A1 0 A2 0 A3 0} sel {A0 0 A1 1 S1 0 A2 0 A3 0}} $arc]
    set in [dict get {data A0 sel S0} $arc]
} else {
    set static [dict get {data {S 0 A1 0} sel {A0 0 A1 1}} $arc]
    set in [dict get {data A0 sel S} $arc]
}
exec tclsh [file join $here compare.tcl] $net $cell $in X $load tt $out $static
