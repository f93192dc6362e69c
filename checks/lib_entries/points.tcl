# The committed Liberty against a list of reference points (issue 23: shared/cases/c-lib-entries):
# each row names a corner, a cell, an entry (internal_power rise_power/fall_power, capacitance,
# leakage_power), its pin / related pin / state, the slew and load of a table lookup, a reference
# value with its unit and a tolerance ("15 % or 0.5 fJ", "20 %", ...). The Liberty's value is read
# as a tool reads it: internal power interpolated bilinearly at (slew, load) in the table of the
# output pin's internal_power group of the related pin, a pin's `capacitance` attribute, the
# leakage_power group whose `when` has the row's literals. One result line per cell and corner
# (rows checked, the worst, every row outside its tolerance named).
# usage: tclsh checks/lib_entries/points.tcl POINTS.tsv LIBDIR ?CHECKNAME?
#   LIBDIR holds the libraries under their corner names (lib/, or a damaged copy for the mutants)
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
source [file join $root char corners.tcl]
source [file join $root char libread.tcl]
lassign $argv points libdir chk
if {$chk eq ""} { set chk lib_points }

# the factor of an SI prefix (the units the rows use: fJ, pJ, pF, nW, ...)
proc prefix {p} {
    set f {"" 1 a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    if {![dict exists $f $p]} { error "unknown prefix '$p'" }
    return [dict get $f $p]
}
# a unit as {factor base}: pJ -> {1e-12 J}
proc unit {u} {
    if {![regexp {^([afpnumk]?)([A-Za-z]+)$} $u -> p b]} { error "unknown unit '$u'" }
    if {[string length $u] == 1} { return [list 1 $u] }
    return [list [prefix $p] $b]
}
# the allowed deviation of a value (in the row's unit) from a tolerance text: alternatives joined
# by "or", each "N %" (of the reference) or "N unit" (absolute); the largest allowance applies
proc allowance {tol ref unit} {
    lassign [unit $unit] fu bu
    set best -1
    foreach alt [split [regsub -all {\s+or\s+} [string trim $tol] \x01] \x01] {
        set alt [string trim $alt]
        if {[regexp {^([0-9.eE+-]+)\s*%$} $alt -> p] && [string is double -strict $p]} {
            set a [expr {$p / 100.0 * abs($ref)}]
        } elseif {[regexp {^([0-9.eE+-]+)\s*([A-Za-z]+)$} $alt -> v u] && [string is double -strict $v]} {
            lassign [unit $u] f b
            if {$b ne $bu} { error "tolerance '$alt' is not in $unit" }
            set a [expr {$v * $f / $fu}]
        } else {
            error "tolerance '$alt' not understood"
        }
        set best [expr {max($best, $a)}]
    }
    if {$best < 0} { error "empty tolerance" }
    return $best
}
# the Liberty file of a corner (by the corner's name or its Liberty name)
proc libfile {libdir corner} {
    foreach {k c} $::octim_corners {
        if {$corner eq $k || $corner eq [dict get $c name]} { return [file join $libdir octim_sc18__[dict get $c name].lib] }
    }
    error "unknown corner '$corner'"
}
# the Liberty's value of one row (in the Liberty's units: pJ, pF, nW)
proc lib_value {file cell entry what slew load} {
    global cache
    if {![dict exists $cache $file $cell]} {
        dict set cache $file $cell [list [libr_records $file $cell] [libr_leakage $file $cell]]
    }
    lassign [dict get $cache $file $cell] recs leak
    if {[regexp {^internal_power\s+(rise_power|fall_power)$} $entry -> grp]} {
        if {![regexp {^(\w+)\s*<-\s*(\w+)} $what -> out rel]} { error "no 'OUT <- PIN' in '$what'" }
        foreach r $recs {
            if {[dict get $r kind] eq "table" && [dict get $r pin] eq $out && [dict get $r related] eq $rel && [dict get $r sense] eq "" && [dict get $r grp] eq $grp} {
                return [libr_interp $r $slew $load]
            }
        }
        error "no internal_power $grp of $out related to $rel"
    }
    if {$entry eq "capacitance"} {
        set pin [lindex $what 0]
        foreach r $recs {
            if {[dict get $r kind] eq "cap" && [dict get $r pin] eq $pin && [dict exists $r capacitance]} { return [dict get $r capacitance] }
        }
        error "no capacitance of pin $pin"
    }
    if {$entry eq "leakage_power"} {
        if {![regexp {^when\s+(.+)$} $what -> w]} { error "no 'when STATE' in '$what'" }
        dict for {lw v} [dict get $leak states] {
            if {[libr_when_set $lw] eq [libr_when_set $w]} { return $v }
        }
        error "no leakage_power when $w"
    }
    error "unknown entry '$entry'"
}

if {![file readable $points]} {
    puts "FAIL $chk [file tail [file dirname $points]]: $points missing (the shared cases sit beside the checkout)"
    exit 0
}
set h [open $points]; set rows [split [string trim [read $h]] \n]; close $h
set cache {}
# group -> {n bad worst worst-row}
set groups {}
set order {}
set nrow 0
foreach line $rows {
    if {[string match #* $line] || [string trim $line] eq ""} continue
    set f [split $line \t]
    incr nrow
    lassign $f corner cell entry what slew load ref unit now tol
    set key "$cell $corner"
    if {![dict exists $groups $key]} { dict set groups $key {n 0 bad {} worst -1 wrow ""}; lappend order $key }
    dict with groups $key { incr n }
    if {[llength $f] < 10} {
        dict with groups $key { lappend bad "row $nrow: [llength $f] columns, not 10" }
        continue
    }
    set fail [catch {
        set file [libfile $libdir $corner]
        if {![file readable $file]} { error "$file missing" }
        set v [lib_value $file $cell $entry $what $slew $load]
        set a [allowance $tol $ref $unit]
    } err]
    if {$fail} {
        dict with groups $key { lappend bad "$entry $what: $err" }
        continue
    }
    set d [expr {abs($v - $ref)}]
    # deviation as a share of the allowance (1 = at the tolerance)
    set share [expr {$a > 0 ? $d / $a : ($d > 0 ? 1e9 : 0)}]
    set txt [format "%s %s: Liberty %.6g reference %.6g %s (tolerance %s)" $entry [string trim [regsub {\(.*$} $what ""]] $v $ref $unit $tol]
    dict with groups $key {
        if {$share > $worst} { set worst $share; set wrow $txt }
        if {$share > 1} { lappend bad $txt }
    }
}
if {!$nrow} { puts "FAIL $chk [file tail $points]: no rows in $points"; exit 0 }
foreach key $order {
    lassign $key cell corner
    dict with groups $key {
        if {[llength $bad]} {
            puts "FAIL $chk cell/$cell $corner: [llength $bad] of $n rows of [file tail $points] outside their tolerance: [join $bad {; }]"
        } else {
            puts [format "PASS %s cell/%s %s: %d rows of %s within their tolerance (worst at %.0f %% of its tolerance: %s)" $chk $cell $corner $n [file tail $points] [expr {100 * $worst}] $wrow]
        }
    }
}
