# Re-simulation of a cell's power and capacitance entries (issue 23): a bench of its own on the cell's
# R+C netlist (char/bench.tcl: models, netlist copy, supplies; VPB on its own source), one ngspice
# process, against the Liberty group the characteriser wrote. Nothing of char.tcl's measurement is
# used: the arcs and their sensitising states come from char/arcs.tcl (the cell's function), the
# point from the Liberty's own indices.
# - internal_power: every arc (related pin, sense) in every sensitising state of the other inputs
#   (a group without `when` holds the worst of them), one transient each at a slew and a load off
#   the table indices (midway between the two indices below the middle and the middle one, as
#   char/verify_arc.tcl), the input rising at the start of one half period and falling at the
#   next; the VPWR energy of each half less 1/2 C V^2 of the load is the internal energy of that
#   output edge. The largest over the pin's arcs and states against its rise_power/fall_power table
#   interpolated bilinearly at the point (as STA looks it up).
# - pin capacitance: the input's charge on each of its edges over VDD; the largest over the pin's
#   arcs and states against rise_capacitance and fall_capacitance, and the largest of the two edges'
#   mean against capacitance (char/README.md: "a pin's capacitance is ... the largest state").
# - leakage_power: a DC operating point per input state, VPWR power, with gmin 1e-15: ngspice's
#   default 1e-12 adds ~1.9 pA per node at VDD (0.0034 nW each at tt), a floor that is the
#   simulator's, not the cell's. Compared where the simulation or the Liberty exceeds 0.1 nW;
#   cell_leakage_power against the mean over the states.
# The half period is the corner's resim_half (char/corners.tcl); the output must sit at its rail at
# the end of each half. One result line; the simulated figures to OUTDIR/CELL.CORNER.dict.
# usage: tclsh checks/lib_entries/resim.tcl LIB CELL CORNER OUTDIR ?-set {key value ...}?
#   -set: other settings (the measurements that chose them: checks/lib_entries/README.md)
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
source [file join $root char bench.tcl]
source [file join $root char arcs.tcl]
source [file join $root char tables.tcl]
source [file join $root char libread.tcl]
lassign $argv lib cell corner out
# the bench settings and the tolerances (checks/lib_entries/README.md: how they were measured)
#   states: all (every sensitising state) or first (the first of each sense); tmax: largest time
#   step (s); reltol, chgtol: ngspice's (chgtol 1e-18: the default 1e-14 C is above the charges of
#   a cell's fF nodes, so the step control would not see them); half_x: the half period in units
#   of the corner's resim_half; gmin: for the operating points; floor: leakage (nW) below which
#   neither value is compared; settle: the output within settle x VDD of its rail at each half's end;
#   tol_power: % of the simulated entry, or tol_power_abs pJ when larger; tol_cap, tol_leak: %;
#   at {slew load}: another point (the measurements of the interpolation error)
set settings {states all tmax 50e-12 reltol 3e-4 chgtol 1e-18 half_x 1 gmin 1e-15 floor 0.1 settle 0.01
    tol_power 5 tol_power_abs 0.0005 tol_cap 3 tol_leak 2}
if {[llength $argv] > 4} {
    if {[lindex $argv 4] ne "-set"} { error "resim.tcl: unknown option '[lindex $argv 4]'" }
    set settings [dict merge $settings [lindex $argv 5]]
}
dict with settings {}
set subj "cell/$cell $corner"
set chk lib_entries
file mkdir $out

set spec [source [file join $root cells $cell spec.tcl]]
set ins [dict get $spec inputs]
set outs [dict get $spec outputs]
set o [lindex $outs 0]
set c [dict get $::octim_corners $corner]
set vdd [dict get $c vdd]
set half [expr {[dict get $c resim_half] * $half_x}]
if {[catch {libr_records $lib $cell} recs] || [catch {libr_leakage $lib $cell} leak]} {
    puts "FAIL $chk $subj: $cell not read from $lib"; exit 0
}
# the Liberty's internal-power tables: related pin -> rise_power|fall_power -> record
set ptab {}
foreach r $recs {
    if {[dict get $r kind] eq "table" && [dict get $r pin] eq $o && [string match *_power [dict get $r grp]]} {
        dict set ptab [dict get $r related] [dict get $r grp] $r
    }
}
# the arcs: every sensitising state of each (pin, sense) (states all), or the first (states first)
set arcs {}
if {[llength $outs] && [llength $ins]} {
    foreach a [arc_states [dict get $spec lib_function] $ins] {
        lassign $a pin sense sts
        if {$states eq "first"} { set sts [lrange $sts 0 0] }
        foreach vals $sts { lappend arcs [list $pin $sense $vals] }
    }
}
# the point: midway between the two indices below the middle of the table and the middle one
if {[dict size $ptab]} {
    set t0rec [lindex [dict values [lindex [dict values $ptab] 0]] 0]
    set i1 [dict get $t0rec i1]; set i2 [dict get $t0rec i2]
} else {
    set i1 [char_slews]; set i2 {0 0 0 0 0 0 0}
}
set m [expr {[llength $i1] / 2}]
set s [expr {([lindex $i1 [expr {$m - 1}]] + [lindex $i1 $m]) / 2.0}]
set l [expr {([lindex $i2 [expr {$m - 1}]] + [lindex $i2 $m]) / 2.0}]
if {[dict exists $settings at]} { lassign [dict get $settings at] s l }
set ramp [expr {$s * 1e-9 / 0.6}]

# the runs: {pin sense {other -> level}}; an input on no arc (the antenna diode) switches alone
set runs $arcs
foreach p $ins {
    if {[lsearch -index 0 $arcs $p] < 0} { lappend runs [list $p none {}] }
}
# ---- the deck: every run a transient (input rise at t0, fall at t0 + half), then every state's op
lassign [bench_netlist [sim_netlist $root $cell] $out $cell] net ports
set deck [file join $out $cell.$corner.spice]
set g [open $deck w]
puts $g "* power, capacitance and leakage entries of $cell, $corner (checks/lib_entries/resim.tcl)"
bench_header $g $corner $net
puts $g ".option reltol=$reltol chgtol=$chgtol"
puts $g "X1 $ports $cell"
if {$o ne ""} { puts $g "Cl $o 0 ${l}p" }
# (held levels: corners beyond the transient; a PULSE corner is a breakpoint even when constant)
foreach p $ins { puts $g "V$p $p 0 PULSE(0 0 0 1 1 1 4)" }
set t0 0.2e-9
set t1 [expr {$t0 + $half}]; set t2 [expr {$t0 + 2 * $half}]
# a source held at a level
proc level {p v} { return "alter @V$p\[pulse\] = \[ $v $v 0 1 1 1 4 \]\n" }
set ctl "set num_threads=1\n"
set k 0
foreach run $runs {
    lassign $run pin sense vals
    foreach {q v} $vals { append ctl [level $q [expr {$v * $vdd}]] }
    append ctl "alter @V$pin\[pulse\] = \[ 0 $vdd $t0 $ramp $ramp [expr {$half - $ramp}] [expr {2 * $half}] \]\n"
    append ctl "tran 1p [expr {$t2 + 1e-11}] 0 $tmax\n"
    foreach h {a b} from [list $t0 $t1] to [list $t1 $t2] {
        append ctl "meas tran pw${k}$h integ i(vpwr) from=$from to=$to\n"
        append ctl "meas tran pb${k}$h integ i(vpb) from=$from to=$to\n"
        append ctl "meas tran qi${k}$h integ i(v$pin) from=$from to=$to\n"
        if {$o ne ""} { append ctl "meas tran vo${k}$h find v($o) at=$to\n" }
    }
    append ctl "destroy all\n"
    foreach {q v} $vals { append ctl [level $q 0] }
    append ctl [level $pin 0]
    incr k
}
append ctl "option gmin=$gmin\n"
set nstate [expr {1 << [llength $ins]}]
for {set st 0} {$st < $nstate} {incr st} {
    set b 0
    foreach p $ins { append ctl [level $p [expr {(($st >> $b) & 1) * $vdd}]]; incr b }
    append ctl "op\nlet lkw$st = i(vpwr)\nlet lkb$st = i(vpb)\nprint lkw$st lkb$st\ndestroy all\n"
}
puts $g ".control\n$ctl.endc\n.end"
close $g
catch {exec stdbuf -oL ngspice -b $deck 2>@1} log
set h [open [file join $out $cell.$corner.log] w]; puts $h $log; close $h
set val {}
foreach {- key v} [regexp -all -line -inline {^(\w+)\s*=\s*([-+0-9.eE]+)} [string tolower $log]] { dict set val $key $v }
# a simulated figure, or a FAIL line naming it
proc got {key} {
    global val chk subj
    if {![dict exists $val $key]} { puts "FAIL $chk $subj: no $key from the bench (see $::deck)"; exit 0 }
    return [dict get $val $key]
}

# ---- the figures ---------------------------------------------------------------------------
# append a value to the list under a path of keys of a nested dict
proc nlappend {var args} {
    upvar $var d
    set keys [lrange $args 0 end-1]
    set l [expr {[dict exists $d {*}$keys] ? [dict get $d {*}$keys] : {}}]
    dict set d {*}$keys [linsert $l end [lindex $args end]]
}
set sim [dict create point [list $s $l]]
set k 0
foreach run $runs {
    lassign $run pin sense vals
    set oe [expr {$sense eq "positive" ? {rise fall} : {fall rise}}]
    foreach h {a b} edge $oe in {r f} {
        if {$o ne ""} {
            # the output at its rail at the end of each half: the integrals are complete
            set rail [expr {$edge eq "rise" ? $vdd : 0}]
            if {abs([got vo${k}$h] - $rail) > $settle * $vdd} {
                puts "FAIL $chk $subj: $pin ($sense) output not settled at the end of the half ([got vo${k}$h] V)"; exit 0
            }
            # internal energy (pJ): VPWR energy less the load's 1/2 C V^2 (pF V^2 = pJ)
            set e [expr {-[got pw${k}$h] * $vdd * 1e12 - 0.5 * $l * $vdd * $vdd}]
            nlappend sim energy $pin $edge $e
            nlappend sim vpb $pin $edge [expr {-[got pb${k}$h] * $vdd * 1e12}]
        }
        # input capacitance (pF): the charge the input's source gives on its edge over VDD
        nlappend sim cap $pin $in [expr {abs([got qi${k}$h]) / $vdd * 1e12}]
    }
    incr k
}
set lk {}
for {set st 0} {$st < $nstate} {incr st} {
    set w {}; set b 0
    foreach p $ins { lappend w [expr {(($st >> $b) & 1) ? $p : "!$p"}]; incr b }
    # VPWR power (nW); the VPB power beside it in the .dict
    dict set lk [join $w &] [list [expr {-[got lkw$st] * $vdd * 1e9}] [expr {-[got lkb$st] * $vdd * 1e9}]]
}
dict set sim leakage $lk
set h [open [file join $out $cell.$corner.dict] w]; puts $h $sim; close $h

# ---- against the Liberty ---------------------------------------------------------------------
set fails {}
# worst deviation per entry type: {share text} (share: deviation / allowance)
set worst {power {-1 ""} cap {-1 ""} leak {-1 ""}}
set count {power 0 cap 0 leak 0}
# compare one entry: sim and Liberty value, allowance; records the worst and the failures
proc judge {type name simv libv allow unit} {
    global worst count fails
    dict incr count $type
    set d [expr {abs($simv - $libv)}]
    set share [expr {$allow > 0 ? $d / $allow : 1e9}]
    set txt [format "%s sim %.5g Liberty %.5g %s (%.1f %%)" $name $simv $libv $unit [expr {$simv != 0 ? 100.0 * $d / abs($simv) : 0}]]
    if {$share > [lindex [dict get $worst $type] 0]} { dict set worst $type [list $share $txt] }
    if {$share > 1} { lappend fails $txt }
}
if {[dict exists $sim energy]} {
    dict for {pin es} [dict get $sim energy] {
        foreach edge {rise fall} {
            if {![dict exists $ptab $pin ${edge}_power]} { lappend fails "no internal_power ${edge}_power of $o related to $pin"; continue }
            # the Liberty holds the worst sense: the largest over the arcs
            set e [tcl::mathfunc::max {*}[dict get $es $edge]]
            set t [libr_interp [dict get $ptab $pin ${edge}_power] $s $l]
            judge power "internal_power $pin ${edge}_power" $e $t [expr {max($tol_power / 100.0 * abs($e), $tol_power_abs)}] pJ
        }
    }
}
dict for {pin cs} [dict get $sim cap] {
    set rec {}
    foreach r $recs { if {[dict get $r kind] eq "cap" && [dict get $r pin] eq $pin} { set rec $r } }
    # the largest over the arcs' states: of each edge's charge, and of their mean for `capacitance`
    set r [tcl::mathfunc::max {*}[dict get $cs r]]
    set f [tcl::mathfunc::max {*}[dict get $cs f]]
    set rf [tcl::mathfunc::max {*}[lmap x [dict get $cs r] y [dict get $cs f] {expr {($x + $y) / 2}}]]
    foreach {attr v} [list rise_capacitance $r fall_capacitance $f capacitance $rf] {
        if {![dict exists $rec $attr]} { lappend fails "no $attr of pin $pin"; continue }
        judge cap "$pin $attr" $v [dict get $rec $attr] [expr {$tol_cap / 100.0 * $v}] pF
    }
}
set below 0; set mean 0
dict for {w pv} $lk {
    set v [lindex $pv 0]
    set mean [expr {$mean + $v / $nstate}]
    set lv ""
    dict for {lw x} [dict get $leak states] { if {[libr_when_set $lw] eq [libr_when_set $w]} { set lv $x } }
    if {$lv eq ""} { lappend fails "no leakage_power when $w"; continue }
    if {max($v, $lv) <= $floor} { incr below; continue }
    judge leak "leakage_power $w" $v $lv [expr {$tol_leak / 100.0 * $v}] nW
}
if {max($mean, [dict get $leak cell] eq "" ? 0 : [dict get $leak cell]) > $floor} {
    judge leak cell_leakage_power $mean [dict get $leak cell] [expr {$tol_leak / 100.0 * $mean}] nW
}
set at [format "at %.4g ns, %.4g pF" $s $l]
if {[llength $fails]} {
    puts "FAIL $chk $subj: $at: [join $fails {; }]"
} else {
    set t {}
    foreach {type what tol} [list power "internal_power entries" "$tol_power % or $tol_power_abs pJ" cap "pin capacitances" "$tol_cap %" leak "leakage entries above $floor nW" "$tol_leak %"] {
        if {[dict get $count $type]} { lappend t "[dict get $count $type] $what within $tol (worst [lindex [dict get $worst $type] 1])" }
    }
    puts "PASS $chk $subj: $at: [join $t {; }]; $below states below $floor nW in both (not compared)"
}
