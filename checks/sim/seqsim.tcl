# Functional simulation of one sequential cell (spec kind seq: flip-flop, latch, clock gate) on a
# netlist at one corner, against its Verilog model simulated by iverilog over the same stimulus.
# The stimulus exercises every edge: the data input changes on both sides of every active edge
# (setup side and hold side, margin M far outside setup/hold) and in the middle of both clock
# phases, rising and falling at each of those places; the reset is asserted in either clock phase
# and released before and after active edges. Outputs are sampled just before every input event;
# each sample must be within 10 % of the rail the model gives. One PASS/FAIL line on stdout.
# usage: tclsh seqsim.tcl CELL CORNER OUTDIR        (OCTIM_PEX: another netlist of the cell,
#        OCTIM_MODEL: another Verilog model of it; both for the mutants)
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
source [file join $root char bench.tcl]
lassign $argv cell corner out
file mkdir $out
set spec [source [file join $root cells $cell spec.tcl]]
set vdd [dict get $::octim_corners $corner vdd]
set pex [expr {[info exists ::env(OCTIM_PEX)] ? $::env(OCTIM_PEX) : [file join $root build cells $cell ${cell}_pex.spice]}]
set subj "cell/$cell $corner"
if {![file exists $pex]} { puts "FAIL seqsim $subj: no netlist $pex"; exit 0 }
lassign [bench_netlist $pex $out $cell] net P

# stimulus timing (ns): clock period, margin from an active edge, input ramp, sample lead
set PER 10.0; set M 1.5; set TR 0.1; set LEAD 0.05; set NCYC 30

# the stimulus: list of {time pin value}, time-ordered. Active edge k at te = PER * (k + 1).
proc stimulus {spec} {
    global PER M NCYC
    set clk [dict get $spec clock]; set d [dict get $spec data]; set rst [dict get $spec reset]
    # level of the clock pin before its active edge
    set pre [expr {[dict get $spec edge] eq "rise" ? 0 : 1}]
    set ev [list [list 0.0 $clk $pre] [list 0.0 $d 0]]
    if {$rst ne "none"} { lappend ev [list 0.0 $rst 0] }
    for {set k 0} {$k < $NCYC + 1} {incr k} {
        set te [expr {$PER * ($k + 1)}]
        lappend ev [list $te $clk [expr {1 - $pre}]] [list [expr {$te + $PER / 2}] $clk $pre]
    }
    # data: one toggle per cycle, the offset cycling over five places (odd count: each place
    # sees both directions): setup side, hold side, both sides of the opposite edge, far setup side
    set offs [list [expr {-$M}] $M [expr {$PER / 2 - $M}] [expr {$PER / 2 + $M}] [expr {-$PER / 4}]]
    set v 0
    for {set k 1} {$k < $NCYC} {incr k} {
        set v [expr {1 - $v}]
        lappend ev [list [expr {$PER * ($k + 1) + [lindex $offs [expr {$k % 5}]]}] $d $v]
    }
    # reset: released just after edge 0, asserted in the phase after an edge (cycle 5) and in the
    # phase before one (cycle 10), released M before an edge (7), just after one (12), mid-phase (16)
    if {$rst ne "none"} {
        foreach {k off val} [list 0 $M 1  5 [expr {$PER / 4}] 0  7 [expr {-$M}] 1 \
                                  10 [expr {3 * $PER / 4}] 0  12 [expr {$M / 2}] 1 \
                                  14 [expr {-$M / 2}] 0  16 [expr {$PER / 4}] 1] {
            lappend ev [list [expr {$PER * ($k + 1) + $off}] $rst $val]
        }
    }
    return [lsort -real -index 0 $ev]
}
set ev [stimulus $spec]
# events closer than 0.6 ns (other than at t=0) would blur what is tested: a bench error
for {set i 1} {$i < [llength $ev]} {incr i} {
    set dt [expr {[lindex $ev $i 0] - [lindex $ev [expr {$i - 1}] 0]}]
    if {[lindex $ev $i 0] > 0 && $dt < 0.6} { puts "FAIL seqsim $subj: stimulus events [lindex $ev $i] too close"; exit 0 }
}
set tend [expr {[lindex $ev end 0] + $PER / 2}]
# sample times: before every event after t=0, and at the end
set samples {}
foreach e $ev { if {[lindex $e 0] > 0} { lappend samples [expr {[lindex $e 0] - $LEAD}] } }
lappend samples [expr {$tend - $LEAD}]
set samples [lsort -real -unique $samples]
set ins [dict get $spec inputs]; set outs [dict get $spec outputs]

# the model's outputs at the sample times (iverilog), one bit string per sample
proc model_outputs {cell ins outs ev samples out corner} {
    global root
    set tb [file join $out tb.$corner.v]
    set f [open $tb w]
    set model [expr {[info exists ::env(OCTIM_MODEL)] ? $::env(OCTIM_MODEL) : [file join $root cells $cell $cell.v]}]
    puts $f "`timescale 1ns / 1ps\n`include \"[file normalize $model]\""
    puts $f "module tb;"
    foreach i $ins { puts $f "  reg $i;" }
    foreach o $outs { puts $f "  wire $o;" }
    puts $f "  $cell dut ([join [lmap p [concat $ins $outs] {string cat .$p ($p)}] {, }]);"
    set acts {}
    foreach e $ev { lappend acts [list [lindex $e 0] 1 "[lindex $e 1] = 1'b[lindex $e 2];"] }
    foreach t $samples { lappend acts [list $t 0 "\$display(\"%b\", {[join $outs ,]});"] }
    puts $f "  initial begin"
    set tp 0.0
    foreach a [lsort -real -index 0 $acts] {
        lassign $a t - stmt
        puts $f "    #[format %.3f [expr {$t - $tp}]] $stmt"
        set tp $t
    }
    puts $f "  end\nendmodule"
    close $f
    exec iverilog -g2012 -o [file join $out tb.$corner.vvp] $tb
    return [split [string trim [exec vvp -n [file join $out tb.$corner.vvp]]] \n]
}
set expect [model_outputs $cell $ins $outs $ev $samples $out $corner]

# the ngspice deck: one PWL source per input from the same events
set deck [file join $out $corner.spice]
set f [open $deck w]
puts $f "* $cell sequential bench, corner $corner (generated by checks/sim/seqsim.tcl)"
bench_header $f $corner $net
puts $f ".option noinit"
puts $f "X1 $P $cell"
foreach p $ins {
    set pwl {}; set lv ""
    foreach e $ev {
        lassign $e t pin v
        if {$pin ne $p} continue
        if {$lv eq ""} { lappend pwl 0 [expr {$v * $vdd}]; set lv $v; continue }
        if {$v == $lv} continue
        lappend pwl ${t}n [expr {$lv * $vdd}] [expr {$t + $TR}]n [expr {$v * $vdd}]
        set lv $v
    }
    puts $f "V$p $p 0 PWL([join $pwl])"
}
foreach o $outs { puts $f "Cload $o 0 [dict get $spec load_ff]f" }
puts $f ".control\nset num_threads=1\ntran 20p ${tend}n"
set j 0
foreach t $samples { foreach o $outs { puts $f "meas tran s_${o}_$j find v($o) at=${t}n" }; incr j }
puts $f ".endc\n.end"
close $f
catch {exec stdbuf -oL ngspice -b $deck 2>@1} log
set log [string tolower $log]
set fails {}; set n 0; set nx 0; set prev ""; set tog 0
foreach t $samples e $expect j [lsearch -all $samples *] {
    foreach o $outs b [split $e {}] {
        set key [string tolower "s_${o}_$j"]
        if {![regexp -line "^$key\\s+=\\s+(\\S+)" $log -> v]} { lappend fails "$o@${t}ns: no value"; continue }
        if {$b ni {0 1}} { incr nx; continue }
        incr n
        if {$b eq "1" && $v < 0.9 * $vdd} { lappend fails "$o@${t}ns=[format %.3f $v] want 1" }
        if {$b eq "0" && $v > 0.1 * $vdd} { lappend fails "$o@${t}ns=[format %.3f $v] want 0" }
    }
    if {$prev ne "" && $e ne $prev && ![string match *x* $e$prev]} { incr tog }
    set prev $e
}
# a bench that compared little would prove nothing: at least 40 defined samples, 8 output changes
if {$n < 40 || $tog < 8} { lappend fails "only $n defined samples, $tog output changes" }
if {[llength $fails]} {
    puts "FAIL seqsim $subj: [llength $fails] mismatches: [lrange $fails 0 3]"
} else {
    puts "PASS seqsim $subj: $n samples ($nx undefined in the model, skipped) match the Verilog model, $tog output changes, [llength $ev] input events (10/90 % of $vdd V, [dict get $spec load_ff] fF)"
}
