# The judges of the cell benches, apart from their measurement (ngspice): each takes the subject,
# the cell's spec dict, the corner and the measured figures, and returns the one result line. The
# benches (checks/sim/cellsim.tcl, gdi_window.tcl) call them on what ngspice measured; the
# boundary cases (checks/limits/sim_cases.tcl, tests/cases/sim_edge/) call them on figures just
# inside and just past each limit, without a simulation.
source [file join [file dirname [info script]] .. .. char corners.tcl]
namespace eval octim::judge {
    # limits that are the judges' own (the others are in each cell's spec.tcl)
    variable lim {gdi_level_v 0.03}
}

# the supply of a corner (V), from char/corners.tcl
proc octim::judge::vdd {corner} { return [dict get $::octim_corners $corner vdd] }

# tie cell: the output under its load current at most dc_tol_mv from its rail, either side
# m: {v OUTPUT_V}
proc octim::judge::tie {subj spec corner m} {
    set o [lindex [dict get $spec outputs] 0]
    set ua [dict get $spec dc_load_ua]
    set rail [expr {[string match *1 [dict get $spec function]] ? [vdd $corner] : 0.0}]
    set v [dict get $m v]
    set err [expr {abs($v - $rail) * 1000.0}]
    set tol [dict get $spec dc_tol_mv]
    if {$err <= $tol} {
        return "PASS sim $subj: $o = [format %.4f $v] V with ${ua} uA load ([format %.1f $err] mV from its rail)"
    }
    return "FAIL sim $subj: $o = [format %.4f $v] V with ${ua} uA load, [format %.1f $err] mV > $tol mV"
}

# antenna diode: with the pin at clamp_v (below VGND) at least clamp_ua_min flowing from the
# substrate out of the pin into the source (ngspice's i(V) of the pin's source is then positive:
# a current the other way is no clamp, whatever its size); with the pin at VGND and at VPWR at most
# block_na_max either way. m: {iclamp A iblock0 A iblock A} (i(V) of the pin's source)
proc octim::judge::diode {subj spec corner m} {
    foreach k {iclamp iblock0 iblock} {
        if {![dict exists $m $k]} { return "FAIL sim $subj: no operating point ($k)" }
    }
    set ic [expr {[dict get $m iclamp] * 1e6}]
    set ib [expr {max(abs([dict get $m iblock0]), abs([dict get $m iblock])) * 1e9}]
    set ok [expr {$ic >= [dict get $spec clamp_ua_min] && $ib <= [dict get $spec block_na_max]}]
    return "[expr {$ok ? "PASS" : "FAIL"}] sim $subj: [format %.2f $ic] uA at [dict get $spec clamp_v] V (min [dict get $spec clamp_ua_min]), [format %.4f $ib] nA at 0 and [vdd $corner] V (max [dict get $spec block_na_max])"
}

# decap: VPWR-VGND capacitance at least cap_ff_min, DC leakage at most leak_na_max either way
# m: {cap F ileak A}
proc octim::judge::decap {subj spec corner m} {
    if {![dict exists $m cap] || ![dict exists $m ileak]} { return "FAIL sim $subj: no AC or operating point result" }
    set c [expr {[dict get $m cap] * 1e15}]; set il [expr {abs([dict get $m ileak]) * 1e9}]
    set ok [expr {$c >= [dict get $spec cap_ff_min] && $il <= [dict get $spec leak_na_max]}]
    return "[expr {$ok ? "PASS" : "FAIL"}] sim $subj: VPWR-VGND [format %.2f $c] fF (min [dict get $spec cap_ff_min]), leakage [format %.4f $il] nA (max [dict get $spec leak_na_max])"
}

# GDI cell: the pass-node window (low: the higher of the two low levels, high: the lower of the two
# high levels) holds the restoring trip point with at least the spec's margin on each side, and
# low, high and trip are each within gdi_level_v of spec.tcl's, either way.
# m: {lo0 V lo1 V hi0 V hi1 V trip V}
proc octim::judge::gdi {subj spec corner m} {
    variable lim
    set lo [expr {max([dict get $m lo0], [dict get $m lo1])}]
    set hi [expr {min([dict get $m hi0], [dict get $m hi1])}]
    set trip [dict get $m trip]
    set st [dict get $spec swing $corner]
    set margin [dict get $spec swing margin]
    set tol [dict get $lim gdi_level_v]
    set msg [format "window %.3f..%.3f V, trip %.3f V" $lo $hi $trip]
    if {$trip - $lo < $margin || $hi - $trip < $margin} {
        return "FAIL swing $subj: $msg, trip not inside by $margin V"
    }
    foreach k {low high trip} v [list $lo $hi $trip] {
        if {abs($v - [dict get $st $k]) > $tol} {
            return "FAIL swing $subj: $msg differs from spec.tcl's [dict get $spec swing $corner] ($k by [format %+.3f [expr {$v - [dict get $st $k]}]] V, tolerance $tol V)"
        }
    }
    return "PASS swing $subj: $msg (spec: [dict get $spec swing $corner])"
}
