# Differences between two Liberty groups of the same sequential cell (char/seqchar.tcl's output,
# e.g. before and after a change to the characteriser), per figure kind, with the worst entry:
#   delay, transition (relative), constraint (setup/hold/recovery/removal; absolute ns and
#   relative), mpw (min pulse width; absolute and relative), energy (against the point's cycle
#   energy: the rise plus the fall entry, plus C V^2 of the load on an output table, as
#   char/speed.tcl: an internal-power entry crosses zero), cap and leakage (relative).
# A figure passes when it is within the limits of dict lim; constraints and pulse widths when
# within the absolute tolerance (the search's, 5 ps) or the relative one. Any structural
# difference (a group, index or attribute present in one file only) is reported as such.
# usage: tclsh char/seq_libdiff.tcl VDD OLD.lib NEW.lib   (prints one line per kind, then PASS/FAIL)
source [file join [file dirname [file normalize [info script]]] libread.tcl]
set lim {delay 0.01 transition 0.01 constraint 0.02 mpw 0.02 energy 0.02 cap 0.01 leakage 0.02}
set tol 0.005
lassign $argv vdd fa fb

# the flat records of a group: key -> {kind index_2 values}; key names the path of the table
proc flat {nodes path} {
    set out {}
    foreach n $nodes {
        lassign $n type arg attrs kids
        if {$type eq "attr"} continue
        set p "$path/$type\($arg\)"
        foreach k {related_pin timing_type timing_sense when} { if {[dict exists $attrs $k]} { append p "\[[dict get $attrs $k]\]" } }
        dict for {a v} $attrs {
            if {$a in {values index_1 index_2}} continue
            if {[string is double -strict $v]} { dict set out "$p.$a" [list [attr_kind $a] {} $v] }
        }
        if {[dict exists $attrs values]} {
            set tt [expr {[regexp {\[(\w+_)?(setup|hold|recovery|removal|min_pulse_width)\w*\]} $p -> - ct] ? $ct : ""}]
            set kind [expr {$tt eq "min_pulse_width" ? "mpw" : ($tt ne "" ? "constraint" : [grp_kind $type])}]
            set rows [regexp -all -inline {"[^"]*"} [dict get $attrs values]]
            set vals [concat {*}[lmap r $rows {libr_nums $r}]]
            set i2 [expr {[dict exists $attrs index_2] ? [libr_nums [dict get $attrs index_2]] : {}}]
            set i1 [libr_nums [dict get $attrs index_1]]
            dict set out $p [list $kind [list $i1 $i2] $vals]
        }
        set out [dict merge $out [flat $kids $p]]
    }
    return $out
}
proc attr_kind {a} {
    if {[string match *capacitance $a] && $a ne "max_capacitance"} { return cap }
    if {$a in {value cell_leakage_power}} { return leakage }
    return exact
}
proc grp_kind {g} {
    if {[string match cell_* $g]} { return delay }
    if {[string match *_transition $g]} { return transition }
    if {[string match *_power $g]} { return energy }
    return exact
}
set h [open $fa]; set ta [read $h]; close $h
set h [open $fb]; set tb [read $h]; close $h
set A [flat [libr_parse $ta] ""]; set B [flat [libr_parse $tb] ""]
set worst {}; set where {}; set bad {}
foreach k {delay transition constraint mpw energy cap leakage exact} { dict set worst $k {0 0} }
foreach key [lsort -unique [concat [dict keys $A] [dict keys $B]]] {
    if {![dict exists $A $key] || ![dict exists $B $key]} { lappend bad "only in one file: $key"; continue }
    lassign [dict get $A $key] kind ia va; lassign [dict get $B $key] - ib vb
    if {$ia ne $ib || [llength $va] != [llength $vb]} { lappend bad "indices differ: $key"; continue }
    set cyc {}
    if {$kind eq "energy"} {
        # the other edge's table of the same group (rise_power <-> fall_power) for the cycle energy
        set other [string map {rise_power fall_power fall_power rise_power} $key]
        set vo [expr {[dict exists $A $other] ? [lindex [dict get $A $other] 2] : [lmap v $va {expr 0}]}]
        set loads [lindex $ia 1]
        set i 0
        foreach v $va o $vo {
            set l [expr {[llength $loads] ? [lindex $loads [expr {$i % [llength $loads]}]] : 0}]
            lappend cyc [expr {abs($v) + abs($o) + $l * $vdd * $vdd}]
            incr i
        }
    }
    set i 0
    foreach a $va b $vb {
        set d [expr {abs($b - $a)}]
        switch $kind {
            energy { set r [expr {$d / max([lindex $cyc $i], 1e-12)}] }
            default { set r [expr {$d / max(abs($a), 1e-12)}] }
        }
        # constraints: the relative figure only counts when over the absolute tolerance
        set e [expr {$kind in {constraint mpw} ? ($d <= $tol ? 0 : $r) : $r}]
        if {$kind eq "exact"} { set e [expr {$d > 0 ? 1 : 0}] }
        lassign [dict get $worst $kind] we wd
        if {$e > $we || ($e == $we && $d > $wd) || ![dict exists $where $kind]} {
            dict set worst $kind [list $e $d]
            dict set where $kind [format "%s #%d: %g -> %g" $key $i $a $b]
        }
        if {$kind ne "exact" && $e > [dict get $lim $kind]} { lappend bad [format "%s %s #%d: %g -> %g" $kind $key $i $a $b] }
        if {$kind eq "exact" && $e} { lappend bad "exact $key #$i: $a -> $b" }
        incr i
    }
}
foreach k {delay transition constraint mpw energy cap leakage} {
    if {![dict exists $where $k]} continue
    lassign [dict get $worst $k] e d
    puts [format "%-10s worst %6.3f %% (abs %.5f) at %s" $k [expr {$e * 100}] $d [dict get $where $k]]
}
puts [expr {[llength $bad] ? "FAIL [llength $bad]: [join [lrange $bad 0 5] {; }]" : "PASS"}]
