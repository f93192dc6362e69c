# GDI cells: the reduced swing of the pass node g (measured on the R+C-extracted netlist, every
# data/select state) and the trip point of the restoring inverter (DC sweep of its schematic
# devices MN2/MP2). Passes when the trip point lies inside the measured window with at least
# `margin` on each side and the measured window and trip point are those stated in spec.tcl
# (levels within 30 mV): the judge is octim::judge::gdi (checks/sim/judge.tcl). Writes
# OUT/<corner>.gdi with the figures.
# usage: tclsh gdi_window.tcl CELL CORNER OUTDIR
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
source [file join $here .. .. char bench.tcl]
source [file join $here judge.tcl]
lassign $argv cell corner out
file mkdir $out
set spec [source [file join $root cells $cell spec.tcl]]
set c [dict get $::octim_corners $corner]
set vdd [dict get $c vdd]
set subj "cell/$cell $corner"
set pex [sim_netlist $root $cell]
if {![file exists $pex]} { puts "FAIL swing $subj: no extracted netlist"; exit 0 }
lassign [bench_netlist $pex $out $cell] net ports
set f [open $net]; set t [read $f]; close $f
# the pass node: drain or source of the low-Vt nfet that is not on net A1 (in the R+C netlist the
# terminals are sub-nodes "<net>.t<k>": the device's own terminal is measured)
source [file join $root pcells rcnet.tcl]
set g ""
foreach line [split $t \n] {
    if {[regexp {^X\S* (\S+) (\S+) (\S+) \S+ sky130_fd_pr__nfet_01v8_lvt} $line -> d - s]} {
        set g [expr {[octim::rc::net_of $d] eq "A1" ? $s : $d}]
    }
}
if {$g eq ""} { puts "FAIL swing $subj: no low-Vt pass device found"; exit 0 }
# restoring inverter sizes from the schematic (the same reader the layouts use)
source [file join $root pcells pcells.tcl]
source [file join $root pcells stdcell.tcl]
set devs [octim::sc::sch_devices [file join $root cells $cell $cell.sch]]
foreach n {MN2 MP2} {
    foreach k {flavour W L nf} a {fl w l nf} { set ${a}($n) [dict get $devs $n $k] }
}
set deck [file join $out $corner.gdi.spice]
set f [open $deck w]
puts $f "* $cell: pass-node window and restoring trip point, $corner"
bench_header $f $corner $net
# vectors (S A0 A1), 2 ns each: the levels g reaches within a half period of a 250 MHz clock,
# after a select edge (lo_s, hi_s) and after a data edge with S static (lo_d, hi_d)
set vecs {{1 1 1} {0 0 1} {1 0 1} {0 1 1} {0 0 1} {1 0 0} {1 0 1}}
set T 2e-9; set tr 100e-12
foreach pin {S A0 A1} i {0 1 2} {
    set pwl "0 [expr {[lindex $vecs 0 $i] * $vdd}]"
    for {set j 1} {$j < [llength $vecs]} {incr j} {
        set a [lindex $vecs [expr {$j - 1}] $i]; set b [lindex $vecs $j $i]
        if {$a != $b} { append pwl " [expr {$j * $T}] [expr {$a * $vdd}] [expr {$j * $T + $tr}] [expr {$b * $vdd}]" }
    }
    puts $f "V$pin $pin 0 PWL($pwl)"
}
puts $f "Cg_out X 0 [dict get $spec load_ff]f"
puts $f "X1 $ports $cell"
# the restoring inverter alone, input swept
puts $f "Xn y gi VGND VNB sky130_fd_pr__$fl(MN2) w=[expr {$w(MN2) * $nf(MN2)}] l=$l(MN2)"
puts $f "Xp y gi VPWR VPB sky130_fd_pr__$fl(MP2) w=[expr {$w(MP2) * $nf(MP2)}] l=$l(MP2)"
puts $f "Vgi gi 0 0"
puts $f ".control\nset num_threads=1\ntran 2p [expr {[llength $vecs] * $T}]"
foreach {name j} {lo0 2 hi0 3 lo1 5 hi1 7} { puts $f "meas tran $name find v(x1.$g) at=[expr {$j * $T - 10e-12}]" }
puts $f "dc Vgi 0 $vdd 0.001\nmeas dc trip when v(y)=v(gi)"
puts $f ".endc\n.end"
close $f
catch {exec stdbuf -oL ngspice -b $deck 2>@1} log
set log [string tolower $log]
foreach k {lo0 lo1 hi0 hi1 trip} {
    if {![regexp -line "^$k\\s+=\\s+(\\S+)" $log -> v($k)]} { puts "FAIL swing $subj: no $k"; exit 0 }
}
set m [dict create lo0 $v(lo0) lo1 $v(lo1) hi0 $v(hi0) hi1 $v(hi1) trip $v(trip)]
set fo [open [file join $out $corner.gdi] w]
puts $fo [list low [expr {max($v(lo0), $v(lo1))}] high [expr {min($v(hi0), $v(hi1))}] trip $v(trip) {*}$m]
close $fo
puts [octim::judge::gdi $subj $spec $corner $m]
