# The R+C simulation netlist against the C-only extraction of the same cell:
#   rc_cap: every net's total capacitance (sub-nodes split by resistors summed onto their net)
#           within 2 % of the C-only netlist's (floor 0.001 fF for nets with almost no C);
#   rc_res: at least one resistor on every signal net with two or more contacts (device
#           source/drain/gate terminals, a port counts as one), and the same devices in both.
# usage: tclsh checks/rc/rc_check.tcl SUBJECT C_ONLY.spice RC.spice     (result lines on stdout)
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root pcells rcnet.tcl]
lassign $argv subj cfile rcfile
set tol 0.02
set supplies {VPWR VGND VPB VNB}
foreach v {cfile rcfile} {
    if {![file exists [set $v]]} { puts "FAIL rc_cap $subj: no netlist [set $v]"; exit 0 }
}
set C [octim::rc::read_spice $cfile]
set RC [octim::rc::read_spice $rcfile]

# same devices (terminals on their nets, same parameters)
proc devkeys {d} { lsort [lmap l [dict get $d devs] {octim::rc::dev_key $l {}}] }
set devok [expr {[devkeys $C] eq [devkeys $RC]}]

# capacitance per net
set tc [octim::rc::net_caps $C]
set tr [octim::rc::net_caps $RC]
set bad 0; set worst 0.0; set wnet ""
foreach n [lsort -unique [concat [dict keys $tc] [dict keys $tr]]] {
    set a [expr {[dict exists $tc $n] ? [dict get $tc $n] : 0.0}]
    set b [expr {[dict exists $tr $n] ? [dict get $tr $n] : 0.0}]
    set e [expr {abs($b - $a) / max($a, 0.001)}]
    if {$e > $worst} { set worst $e; set wnet $n }
    if {$e > $tol} {
        puts [format "FAIL rc_cap %s: net %s total C %.4f fF in the R+C netlist, %.4f fF C-only (%+.1f %%)" $subj $n $b $a [expr {100.0 * ($b - $a) / max($a, 0.001)}]]
        incr bad
    }
}
if {!$bad} {
    puts [format "PASS rc_cap %s: %d nets, total C within 2 %% of C-only (worst %s %.2f %%)" $subj [dict size $tc] [expr {$wnet eq "" ? "-" : $wnet}] [expr {100 * $worst}]]
}

# contacts per signal net in the C-only netlist: drain, gate, source terminals and the port
set contacts [dict create]
foreach l [dict get $C devs] {
    foreach n [lrange [octim::rc::dev_nodes $l] 0 2] { dict incr contacts $n }
}
foreach p [dict get $C ports] { if {[dict exists $contacts $p]} { dict incr contacts $p } }
# resistors per net in the R+C netlist (both ends on the net)
set rcount [dict create]
foreach r [dict get $RC res] {
    lassign $r a b
    if {[octim::rc::net_of $a] eq [octim::rc::net_of $b]} { dict incr rcount [octim::rc::net_of $a] }
}
set nsig 0; set rbad {}
dict for {n k} $contacts {
    if {$n in $supplies || $k < 2} continue
    incr nsig
    if {![dict exists $rcount $n]} { lappend rbad $n }
}
# a cell without signal nets (a decap): its multi-contact supply nets must carry the resistors
set what "signal"
if {$nsig == 0} {
    set what "supply (no signal net in the cell)"
    dict for {n k} $contacts {
        if {!($n in {VPWR VGND}) || $k < 2} continue
        incr nsig
        if {![dict exists $rcount $n]} { lappend rbad $n }
    }
}
if {!$devok} {
    puts "FAIL rc_res $subj: the R+C netlist's devices differ from the C-only netlist's"
} elseif {[llength $rbad]} {
    puts "FAIL rc_res $subj: no resistor on $what net(s) [join $rbad {, }] ([llength [dict get $RC res]] resistors in $rcfile)"
} elseif {$nsig == 0} {
    puts "FAIL rc_res $subj: no multi-contact signal or supply net found in $cfile"
} else {
    set nets [expr {$what eq "signal" ? [lmap n [dict keys $contacts] {expr {$n in $supplies ? [continue] : $n}}] : {VPWR VGND}}]
    set rmin [tcl::mathfunc::min {*}[lmap n $nets {expr {[dict exists $rcount $n] && [dict get $contacts $n] > 1 ? [dict get $rcount $n] : 1e9}}]]
    puts "PASS rc_res $subj: $nsig multi-contact $what nets, each with resistors (at least [expr {int($rmin)}]), [llength [dict get $RC res]] in all, devices equal"
}
