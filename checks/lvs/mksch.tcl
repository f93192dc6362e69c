#!/usr/bin/env tclsh
# Usage: tclsh checks/lvs/mksch.tcl CASEFILE OUT.sch
# CASEFILE is a Tcl file whose result when sourced is a dict with key "devices":
#   a list of dicts {name M1 flavour nfet_01v8 W .. L .. nf .. m .. nets {D d G g S s B b}}
# (W is per finger, um; nf defaults 1, m defaults 1; other keys are ignored).
# Writes an xschem schematic instancing pcells/symbols/<flavour>.sym (absolute path),
# labels every terminal with its net and makes every distinct net an iopin,
# so the netlist is ".subckt <rootname of OUT.sch> <nets...>".
if {[llength $argv] != 2} {
    puts stderr "usage: tclsh mksch.tcl CASEFILE OUT.sch"; exit 2
}
lassign $argv casefile outsch
set repo [file normalize [file join [file dirname [info script]] .. ..]]
set symdir [file join $repo pcells symbols]
set case [source $casefile]
if {![dict exists $case devices]} { puts stderr "mksch: no 'devices' in $casefile"; exit 2 }

# symbol pin offsets (must match pcells/symbols/*.sym): D (20,-30) G (-20,0) S (20,30) B (20,0)
# lab_pin.sym: rot 0 = label to the left of the point, flip 1 (rot 2) = to the right
array set pinpos {D {20 -30 2} G {-20 0 0} S {20 30 2} B {20 0 2}}

set out {}
append out "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
set nets {}
set x 0
foreach dev [dict get $case devices] {
    set name [dict get $dev name]
    set fl [dict get $dev flavour]
    set sym [file join $symdir $fl.sym]
    if {![file exists $sym]} { puts stderr "mksch: no symbol $sym"; exit 2 }
    # cell schematics name the symbol by its library path (pcells/ is on XSCHEM_LIBRARY_PATH)
    if {[dict exists $case symref] && [dict get $case symref] eq "library"} { set sym symbols/$fl.sym }
    set W [dict get $dev W]; set L [dict get $dev L]
    set nf [expr {[dict exists $dev nf] ? [dict get $dev nf] : 1}]
    set m  [expr {[dict exists $dev m]  ? [dict get $dev m]  : 1}]
    append out "C {$sym} $x 0 0 0 {name=$name W=$W L=$L nf=$nf m=$m spiceprefix=X}\n"
    foreach {pin net} [dict get $dev nets] {
        set pin [string toupper $pin]
        if {![info exists pinpos($pin)]} { puts stderr "mksch: bad pin $pin on $name"; exit 2 }
        lassign $pinpos($pin) dx dy rot
        set px [expr {$x + $dx}]; set py [expr {0 + $dy}]
        append out "C {lab_pin.sym} $px $py $rot 0 {name=l_${name}_$pin sig_type=std_logic lab=$net}\n"
        if {$net ni $nets} { lappend nets $net }
    }
    incr x 200
}
# pins: the case's "pins" list {net dir ...} (dir in/out/inout) if given, else every net as inout
set y 100
set i 0
if {[dict exists $case pins]} {
    set pins [dict get $case pins]
} else {
    set pins {}
    foreach net $nets { lappend pins $net inout }
}
foreach {net dir} $pins {
    set sym [dict get {in ipin.sym out opin.sym inout iopin.sym} $dir]
    append out "C {$sym} -200 $y 0 0 {name=p[incr i] lab=$net}\n"
    incr y 20
}
file mkdir [file dirname $outsch]
set f [open $outsch w]; puts -nonewline $f $out; close $f
