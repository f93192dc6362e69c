# Edit figures of one cell in a copy of a Liberty file, as a row of an edits table says
# (../shared/cases/c-lib-drift/edits.tsv, tests/cases/lib_edge/*.tsv: file, cell, where, what, change).
#   where: comma-separated steps down from the cell group: "cell" (the cell itself), "TYPE NAME"
#          (a group TYPE ("NAME")), "TYPE ATTR VALUE" (an unnamed group TYPE whose attribute ATTR
#          is VALUE, e.g. internal_power related_pin A1); each step searches inside the previous
#   what:  items separated by "," or "and": "ATTR" (that attribute of the group reached), "every X
#          value" (every number of every attribute X inside it, or of the value/values of every
#          group X inside it, e.g. every fall_power value, every leakage_power value), "X value N"
#          (the Nth of those numbers, in file order)
#   change: a factor (1.05: each number x 1.05, printed with as many decimals as before), lastN
#          (last+1, last-2: N steps of the last printed digit), or respell (a 0 appended to each
#          number's decimals: the same value spelled otherwise)
# Prints "N numbers changed, first OLD -> NEW"; exit 1 with the reason when a step finds
# nothing or nothing changed.
# usage: tclsh checks/views/lib_edit.tcl IN OUT CELL WHERE WHAT CHANGE
source [file join [file dirname [file normalize [info script]]] libfig.tcl]

# the groups (indices) of type/name or type/attr/value strictly inside any group of scopes
proc edit_step {p scopes step} {
    set w [regexp -all -inline {\S+} $step]
    set found {}
    set i 0
    foreach g [dict get $p groups] {
        lassign $g type name parent - - attrs
        if {$type eq [lindex $w 0] && [edit_inside $p $parent $scopes]} {
            switch [llength $w] {
                2 { if {$name eq [lindex $w 1]} { lappend found $i } }
                3 { if {$name eq "" && [dict exists $attrs [lindex $w 1]] && [dict get $attrs [lindex $w 1]] eq [lindex $w 2]} { lappend found $i } }
                default { error "where step '$step': TYPE NAME or TYPE ATTR VALUE" }
            }
        }
        incr i
    }
    return $found
}
# group g is one of scopes or inside one (-1 in scopes: the whole file)
proc edit_inside {p g scopes} {
    if {-1 in $scopes} { return 1 }
    while {$g >= 0} {
        if {$g in $scopes} { return 1 }
        set g [lindex [dict get $p groups] $g 2]
    }
    return 0
}
# the numbers (offsets {start end} in text t) an item of `what` names inside scopes
proc edit_item {p t scopes item} {
    set sel {}; set i 0; set nth ""
    if {[regexp {^(?:every\s+(\w+)\s+values?|(\w+)\s+value\s+([0-9]+))$} $item -> x y nth]} {
        if {$x eq ""} { set x $y }
        foreach s [dict get $p stmts] {
            lassign $s attr g
            if {[edit_inside $p $g $scopes] && ($attr eq $x || ($attr in {value values} && [lindex [dict get $p groups] $g 0] eq $x))} { lappend sel $i }
            incr i
        }
    } elseif {[regexp {^\w+$} $item]} {
        foreach s [dict get $p stmts] {
            lassign $s attr g
            if {$attr eq $item && $g in $scopes} { lappend sel $i }
            incr i
        }
    } else { error "what item '$item': ATTR, every X value or X value N" }
    set spans {}
    foreach k $sel {
        lassign [lindex [dict get $p stmts] $k] - - a b
        foreach r [libfig_numbers [string range $t $a $b]] {
            lappend spans [list [expr {$a + [lindex $r 0]}] [expr {$a + [lindex $r 1]}]]
        }
    }
    if {$nth ne ""} {
        if {$nth < 1 || $nth > [llength $spans]} { error "what item '$item': [llength $spans] numbers there" }
        set spans [list [lindex $spans $nth-1]]
    }
    return $spans
}
# one number changed as `change` says (keeping its printed decimals)
proc edit_number {v change} {
    set dec [expr {[regexp {\.([0-9]+)} $v -> d] ? [string length $d] : 0}]
    if {[regexp {[eE]} $v]} { error "number '$v' in exponent form: not handled" }
    if {$change eq "respell"} { if {$dec} { return "${v}0" } else { return "$v.0" } }
    if {[regexp {^last([-+][0-9]+)$} $change -> n]} { return [format %.${dec}f [expr {$v + $n * 10.0 ** -$dec}]] }
    if {[string is double -strict $change]} { return [format %.${dec}f [expr {$v * $change}]] }
    error "change '$change': a factor, last+N/last-N or respell"
}

# the parse of a text, kept for the next call on the same text (a table edits one file many times)
proc edit_parse {t} {
    if {![info exists ::edit_last] || [lindex $::edit_last 0] ne $t} { set ::edit_last [list $t [libfig_parse $t]] }
    return [lindex $::edit_last 1]
}

proc lib_edit {in out cell where what change} {
    set h [open $in]; set t [read $h]; close $h
    set p [edit_parse $t]
    set scopes [edit_step $p {-1} "cell $cell"]
    if {![llength $scopes]} { error "no cell $cell in $in" }
    foreach step [split $where ,] {
        set step [string trim $step]
        if {$step eq "cell"} continue
        set scopes [edit_step $p $scopes $step]
        if {![llength $scopes]} { error "$cell: no group '$step' (where '$where')" }
    }
    set edits {}
    foreach item [split [string map {" and " ,} $what] ,] {
        set item [string trim $item]
        set s [edit_item $p $t $scopes $item]
        if {![llength $s]} { error "$cell, $where: no '$item'" }
        lappend edits {*}$s
    }
    # edited from the end of the text backwards (offsets stay valid)
    set edits [lsort -unique $edits]
    set n 0; set first ""
    foreach e [lsort -integer -decreasing -index 0 $edits] {
        lassign $e a b
        set v [string range $t $a $b]
        set nv [edit_number $v $change]
        if {$nv ne $v} { incr n; set first "$v -> $nv" }
        set t [string replace $t $a $b $nv]
    }
    if {!$n} { error "$cell, $where, $what x $change: no number changed" }
    set h [open $out w]; puts -nonewline $h $t; close $h
    return "[expr {$n == 1 ? "1 number" : "$n numbers"}] changed, first $first"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {lib_edit {*}$argv} m]} { puts "lib_edit: $m"; exit 1 }
    puts $m
}
