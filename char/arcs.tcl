# The timing arcs of a cell from its Liberty function (used by the characteriser and the
# re-simulation check).

# value of the cell's Liberty function for an input assignment (dict pin -> 0/1)
proc lib_eval {fn vals} {
    set e [string map {& && | ||} $fn]
    foreach {p v} $vals { set e [regsub -all "\\m$p\\M" $e $v] }
    return [expr $e]
}

# the arcs with every sensitising state: for each input and sense (positive: output follows the
# input; negative: it inverts), every assignment of the other inputs under which the input switches
# the output. A timing group without `when` is what STA uses in all of them, so the characteriser
# and the re-simulation check take the worst over them (issue 20: mux4tg_1's selected input fell
# 36 % later with the unselected inputs high than in the first state). Returns list
# {pin sense {others ...}}, states in the order of their binary count (others' first pin lowest).
proc arc_states {fn ins} {
    set out {}
    foreach pin $ins {
        set others [lsearch -all -inline -not -exact $ins $pin]
        set st {}
        for {set m 0} {$m < (1 << [llength $others])} {incr m} {
            set vals {}
            set i 0
            foreach o $others { dict set vals $o [expr {($m >> $i) & 1}]; incr i }
            set f0 [lib_eval $fn [dict merge $vals [list $pin 0]]]
            set f1 [lib_eval $fn [dict merge $vals [list $pin 1]]]
            if {$f0 == $f1} continue
            dict lappend st [expr {$f1 ? "positive" : "negative"}] $vals
        }
        foreach sense {positive negative} {
            if {[dict exists $st $sense]} { lappend out [list $pin $sense [dict get $st $sense]] }
        }
    }
    return $out
}
# the arcs with their first sensitising state only: list {pin sense others}
proc arcs {fn ins} { return [lmap a [arc_states $fn $ins] {lassign $a p s v; list $p $s [lindex $v 0]}] }

