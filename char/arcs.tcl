# The timing arcs of a cell from its Liberty function (used by the characteriser and the
# re-simulation check).

# value of the cell's Liberty function for an input assignment (dict pin -> 0/1)
proc lib_eval {fn vals} {
    set e [string map {& && | ||} $fn]
    foreach {p v} $vals { set e [regsub -all "\\m$p\\M" $e $v] }
    return [expr $e]
}

# the arcs: for each input, one sensitising assignment of the other inputs per sense
# (positive: output follows the input; negative: it inverts). Returns list {pin sense others}.
proc arcs {fn ins} {
    set out {}
    foreach pin $ins {
        set others [lsearch -all -inline -not -exact $ins $pin]
        set seen {}
        for {set m 0} {$m < (1 << [llength $others])} {incr m} {
            set vals {}
            set i 0
            foreach o $others { dict set vals $o [expr {($m >> $i) & 1}]; incr i }
            set f0 [lib_eval $fn [dict merge $vals [list $pin 0]]]
            set f1 [lib_eval $fn [dict merge $vals [list $pin 1]]]
            if {$f0 == $f1} continue
            set sense [expr {$f1 ? "positive" : "negative"}]
            if {$sense in $seen} continue
            lappend seen $sense
            lappend out [list $pin $sense $vals]
        }
    }
    return $out
}

