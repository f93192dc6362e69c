# Figures of one buffer-like arc on an extracted netlist, by the same bench for our cells and the
# kit's: a clock of period 4 ns on IN (100 ps 0-100 % edges), LOAD on OUT, the second period measured.
#   tpd_rise/fall (50 %-50 %, output edge), slew_rise/fall (10-90 %), cin (charge into IN on its
#   rising edge / VDD), e_vpwr (energy from VPWR per period), e_in (energy the IN driver gives per
#   period = VDD x charge into IN while it is high-going), e_sum.
# usage: tclsh compare.tcl NETLIST CELL IN OUT LOAD_FF CORNER OUTFILE [STATIC]
#   STATIC: further pins held at fixed levels, e.g. {S 0 A1 0}
set here [file dirname [file normalize [info script]]]
source [file join $here bench.tcl]
lassign $argv netlist cell in out load corner outfile static
set c [dict get $::octim_corners $corner]
set vdd [dict get $c vdd]
lassign [bench_netlist $netlist [file dirname $outfile] $cell] net ports
set P 4e-9; set tr 100e-12
set deck [file rootname $outfile].spice
set f [open $deck w]
puts $f "* $cell arc $in -> $out, $load fF, $corner (checks/sim/compare.tcl)"
bench_header $f $corner $net
puts $f "Vin $in 0 PULSE(0 $vdd [expr {$P / 4}] $tr $tr [expr {$P / 2 - $tr}] $P)"
foreach {pin lvl} $static { puts $f "V$pin $pin 0 [expr {$lvl * $vdd}]" }
puts $f "Cload $out 0 ${load}f"
puts $f "X1 $ports $cell"
set t0 [expr {$P + $P / 4}]
set t1 [expr {$t0 + $P}]
set th [expr {$vdd / 2}]
puts $f ".control\nset num_threads=1\ntran 1p [expr {2 * $P + $P / 2}]"
puts $f "meas tran tpd_a trig v($in) val=$th rise=2 targ v($out) val=$th td=[expr {$t0 - 1e-11}] cross=1"
puts $f "meas tran tpd_b trig v($in) val=$th fall=2 targ v($out) val=$th td=[expr {$t0 + $P / 2 - 1e-11}] cross=1"
foreach {k a b} [list r [expr {0.1 * $vdd}] [expr {0.9 * $vdd}] f [expr {0.9 * $vdd}] [expr {0.1 * $vdd}]] {
    puts $f "meas tran sl_$k trig v($out) val=$a td=[expr {$t0 - 1e-11}] [expr {$k eq "r" ? "rise" : "fall"}]=1 targ v($out) val=$b td=[expr {$t0 - 1e-11}] [expr {$k eq "r" ? "rise" : "fall"}]=1"
}
puts $f "meas tran q_vpwr integ i(Vpwr) from=$t0 to=$t1"
puts $f "meas tran q_in integ i(Vin) from=[expr {$t0 - 50e-12}] to=[expr {$t0 + $P / 2 - 50e-12}]"
puts $f "meas tran v_hi find v($out) at=[expr {$t0 + $P / 2 - 100e-12}]"
puts $f "meas tran v_lo find v($out) at=[expr {$t1 - 100e-12}]"
puts $f ".endc\n.end"
close $f
catch {exec stdbuf -oL ngspice -b $deck 2>@1} log
set log [string tolower $log]
foreach k {tpd_a tpd_b sl_r sl_f q_vpwr q_in v_hi v_lo} {
    if {![regexp -line "^$k\\s+=\\s+(\\S+)" $log -> v($k)]} { puts stderr "compare: no $k in $deck"; exit 1 }
}
# which input edge makes the output rise depends on the arc's sense
set inverting [expr {$v(v_hi) < $vdd / 2}]
set tr_ [expr {$inverting ? $v(tpd_b) : $v(tpd_a)}]
set tf_ [expr {$inverting ? $v(tpd_a) : $v(tpd_b)}]
set res [dict create cell $cell corner $corner load_ff $load \
    tpd_rise_ps [format %.1f [expr {$tr_ * 1e12}]] tpd_fall_ps [format %.1f [expr {$tf_ * 1e12}]] \
    slew_rise_ps [format %.1f [expr {abs($v(sl_r)) * 1e12}]] slew_fall_ps [format %.1f [expr {abs($v(sl_f)) * 1e12}]] \
    cin_ff [format %.2f [expr {-$v(q_in) / $vdd * 1e15}]] \
    e_vpwr_fj [format %.1f [expr {-$v(q_vpwr) * $vdd * 1e15}]] \
    e_in_fj [format %.2f [expr {-$v(q_in) * $vdd * 1e15}]]]
dict set res e_sum_fj [format %.1f [expr {[dict get $res e_vpwr_fj] + [dict get $res e_in_fj]}]]
set f [open $outfile w]; puts $f $res; close $f
puts $res
