# octim characteriser: one cell, one corner, one ngspice process. Reads the cell's spec.tcl and
# its Magic C-extracted netlist; writes the Liberty "cell" group to OUT (NLDM delay/transition
# and internal-energy tables per arc, pin capacitances, leakage per input state).
# usage: tclsh char/char.tcl CELL CORNER OUT
# Thresholds (also in the library header): delay 50 %-50 %, transition 20 %-80 %.
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here ..]]
source [file join $root char bench.tcl]
source [file join $here tables.tcl]
lassign $argv cell corner out
set spec [source [file join $root cells $cell spec.tcl]]
# flops, latches and clock gates have their own characteriser
if {[dict get $spec kind] eq "seq"} { exec tclsh [file join $here seqchar.tcl] $cell $corner $out >@stdout 2>@stderr; exit 0 }
set c [dict get $::octim_corners $corner]
set vdd [dict get $c vdd]
# sequential cells (spec kind seq) go to their own characteriser, char/seq.tcl
if {[dict get $spec kind] eq "seq"} { source [file join $here seq.tcl]; exit 0 }

source [file join $here arcs.tcl]

lassign [bench_netlist [file join $root build cells $cell ${cell}_pex.spice] [file dirname $out] $cell] net ports
set ins [dict get $spec inputs]
set outs [dict get $spec outputs]
set fn [expr {[dict exists $spec lib_function] ? [dict get $spec lib_function] : ""}]
set o [lindex $outs 0]
set slews [char_slews]
set loads [char_loads [expr {[dict exists $spec drive] ? [dict get $spec drive] : 1}]]
set arcs [expr {[llength $ins] && [llength $outs] ? [arcs $fn $ins] : {}}]

# the deck: every arc x slew x load as one transient with a rising then a falling input edge
set deck [file rootname $out].spice
set f [open $deck w]
puts $f "* $cell characterisation, $corner (char/char.tcl)"
bench_header $f $corner $net
puts $f ".option noinit"
# every input is a pulse source: the clocked one toggles, the others hold a level (v1 = v2)
foreach p $ins { puts $f "V$p $p 0 PULSE(0 0 0.1n 1p 1p 1n 2n)" }
# set an input to a constant level
proc hold {f p v} { puts $f "alter @V$p\[pulse\] = \[ $v $v 0.1n 1p 1p 1n 2n \]" }
foreach p $outs { puts $f "Cl$p $p 0 1f" }
puts $f "X1 $ports $cell"
puts $f ".control\nset num_threads=1"
set half [dict get $c char_half]
set lo [expr {0.2 * $vdd}]; set hi [expr {0.8 * $vdd}]; set mid [expr {0.5 * $vdd}]
set k 0
set plan {}
foreach a $arcs {
    lassign $a pin sense vals
    foreach {p v} $vals { hold $f $p [expr {$v * $vdd}] }
    foreach s $slews {
        # a 0-100 % ramp whose 20-80 % part lasts s
        set ramp [expr {$s * 1e-9 / 0.6}]
        puts $f "alter @V$pin\[pulse\] = \[ 0 $vdd 0.1n $ramp $ramp [expr {$half - $ramp}] [expr {2 * $half}] \]"
        foreach l $loads {
            puts $f "alter Cl$o = ${l}p"
            puts $f "tran 5p [expr {0.1e-9 + 2 * $half}]"
            set t1 [expr {0.1e-9 + $half}]
            set oe [expr {$sense eq "positive" ? {rise fall} : {fall rise}}]
            # delay, transition of the output edge after the input's rise (a) and fall (b)
            puts $f "meas tran d${k}a trig v($pin) val=$mid rise=1 targ v($o) val=$mid [lindex $oe 0]=1"
            puts $f "meas tran d${k}b trig v($pin) val=$mid fall=1 targ v($o) val=$mid [lindex $oe 1]=1"
            foreach e {a b} edge $oe from [list 0.1e-9 $t1] {
                set y0 [expr {$edge eq "rise" ? $lo : $hi}]; set y1 [expr {$edge eq "rise" ? $hi : $lo}]
                puts $f "meas tran t${k}$e trig v($o) val=$y0 td=$from $edge=1 targ v($o) val=$y1 td=$from $edge=1"
                # energy from VPWR over the half period after the input edge, and charge into the pin
                puts $f "meas tran q${k}$e integ i(Vpwr) from=$from to=[expr {$from + $half - 1e-10}]"
                puts $f "meas tran c${k}$e integ i(V$pin) from=$from to=[expr {$from + $half - 1e-10}]"
            }
            # measurements are kept as vectors; the transient itself is dropped
            puts $f "destroy all"
            lappend plan [list $k $pin $sense $s $l]
            incr k
        }
    }
    hold $f $pin 0
}
# inputs on no arc (a cell without an output: the antenna diode): capacitance from one ramp each
set capplan {}
foreach pin $ins {
    if {[lsearch -index 0 $arcs $pin] >= 0} continue
    set ramp [expr {[lindex $slews 1] * 1e-9 / 0.6}]
    puts $f "alter @V$pin\[pulse\] = \[ 0 $vdd 0.1n $ramp $ramp [expr {$half - $ramp}] [expr {2 * $half}] \]"
    puts $f "tran 5p [expr {0.1e-9 + 2 * $half}]"
    set t1 [expr {0.1e-9 + $half}]
    puts $f "meas tran c${k}a integ i(V$pin) from=0.1e-9 to=[expr {$t1 - 1e-10}]"
    puts $f "meas tran c${k}b integ i(V$pin) from=$t1 to=[expr {$t1 + $half - 1e-10}]"
    puts $f "destroy all"
    lappend capplan [list $k $pin]
    incr k
    hold $f $pin 0
}
# leakage: every input state, DC
set nstate [expr {1 << [llength $ins]}]
for {set m 0} {$m < $nstate} {incr m} {
    set i 0
    foreach p $ins { hold $f $p [expr {(($m >> $i) & 1) * $vdd}]; incr i }
    puts $f "op\nlet lk$m = -i(Vpwr)\nprint lk$m"
}
puts $f ".endc\n.end"
close $f
catch {exec stdbuf -oL ngspice -b $deck 2>@1} log
set log [string tolower $log]
# a measured value (or an error naming it)
proc m {key} {
    global log deck
    if {![regexp -line "^$key\\s+=\\s+(\\S+)" $log -> v]} { return -code error "char: $key missing in $deck" }
    return $v
}
# tables per arc: arc key -> dict (slew,load) -> figures
set res {}
foreach p $plan {
    lassign $p k pin sense s l
    # input rise/fall -> output edges by sense
    set oe [expr {$sense eq "positive" ? {rise fall} : {fall rise}}]
    foreach e {a b} edge $oe {
        set d [expr {[m d${k}$e] * 1e9}]
        set tr [expr {abs([m t${k}$e]) * 1e9}]
        # internal energy (pJ): VPWR energy less what the load takes on an output rise
        set ev [expr {-[m q${k}$e] * $vdd * 1e12}]
        if {$edge eq "rise"} { set ev [expr {$ev - $l * $vdd * $vdd}] }
        dict set res $pin $sense $edge [list $s $l] [list $d $tr $ev]
        # pin charge on the input edge -> capacitance (pF)
        set q [expr {abs([m c${k}$e]) / $vdd * 1e12}]
        dict lappend caps $pin [expr {$e eq "a" ? "r" : "f"}] $q
    }
}
foreach p $capplan {
    lassign $p k pin
    foreach e {a b} { dict lappend caps $pin [expr {$e eq "a" ? "r" : "f"}] [expr {abs([m c${k}$e]) / $vdd * 1e12}] }
}
# leakage (nW)
set leak {}
for {set m 0} {$m < $nstate} {incr m} { lappend leak [expr {[m lk$m] * $vdd * 1e9}] }
source [file join $here libwriter.tcl]
set f [open $out w]
puts -nonewline $f [lib_cell $cell $spec $res [expr {[info exists caps] ? $caps : {}}] $leak $slews $loads]
close $f
