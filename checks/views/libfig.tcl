# Liberty figures with their place: the statements of a Liberty text (comments blanked, offsets
# kept) as groups and attributes, each number with its group path, attribute and kind of figure
# (time, cap, energy, leakage, other). Used by checks/views/lib_equal.tcl (to name a difference)
# and checks/views/lib_edit.tcl (to edit one figure of a copy).

# kinds of figure by attribute or table group (a table's values take the kind of their group;
# an index the kind of its template's variable). The units are the header's (libfig_units).
set ::libfig_kinds {
    cell_rise time  cell_fall time  rise_transition time  fall_transition time
    rise_constraint time  fall_constraint time  max_transition time  default_max_transition time
    capacitance cap  rise_capacitance cap  fall_capacitance cap  max_capacitance cap
    rise_power energy  fall_power energy  power energy
    cell_leakage_power leakage  leakage_power leakage
}

# the text with every /* comment */ blanked (same length: offsets stay those of the file)
proc libfig_strip {t} {
    set pos 0
    while {[set a [string first "/*" $t $pos]] >= 0} {
        set b [string first "*/" $t [expr {$a + 2}]]
        if {$b < 0} { set b [expr {[string length $t] - 2}] }
        set t [string replace $t $a [expr {$b + 1}] [regsub -all {[^\n]} [string range $t $a [expr {$b + 1}]] " "]]
        set pos [expr {$b + 2}]
    }
    return $t
}

# parse: a dict {groups G stmts S}. G: list of {type name parent start end attrs} (name: the
# group's argument unquoted; attrs: its simple attributes name -> value); S: list of {attr group
# vstart vend} (the value's offsets; group: index into G, -1 at top level)
proc libfig_parse {text} {
    set t [libfig_strip $text]
    set re {([A-Za-z_]\w*)\s*\(([^)]*)\)\s*([\{;])|([A-Za-z_]\w*)\s*:\s*("[^"]*"|[^;"]*)\s*;|(\})}
    set groups {}; set stmts {}; set stack {-1}
    foreach {all n1 a1 k1 n2 v2 cl} [regexp -all -inline -indices $re $t] {
        set cur [lindex $stack end]
        if {[lindex $cl 0] >= 0} {
            lset groups $cur 4 [lindex $cl 0]
            set stack [lrange $stack 0 end-1]
        } elseif {[lindex $n1 0] >= 0} {
            set name [string range $t {*}$n1]
            if {[string range $t {*}$k1] eq "\{"} {
                lappend groups [list $name [string trim [string range $t {*}$a1] " \t\n\""] $cur [lindex $all 0] -1 {}]
                lappend stack [expr {[llength $groups] - 1}]
            } else {
                lappend stmts [list $name $cur {*}$a1]
            }
        } else {
            set name [string range $t {*}$n2]
            lappend stmts [list $name $cur {*}$v2]
            if {$cur >= 0} {
                set g [lindex $groups $cur]
                lset groups $cur 5 [dict replace [lindex $g 5] $name [string trim [string range $t {*}$v2] " \t\n\""]]
            }
        }
    }
    return [dict create groups $groups stmts $stmts]
}

# the parse of the part of a text that places offset off: the header (up to the first cell
# group) and the cell group holding off, the rest blanked (offsets kept; far cheaper than the whole)
proc libfig_parse_near {text off} {
    set starts [lmap m [regexp -all -inline -indices {\n[ \t]*cell\s*\(} $text] {lindex $m 0}]
    if {![llength $starts] || $off < [lindex $starts 0]} { return [libfig_parse $text] }
    set k [expr {[lsearch -bisect -integer $starts $off]}]
    set a [lindex $starts $k]
    set b [expr {$k + 1 < [llength $starts] ? [lindex $starts $k+1] - 1 : [string length $text] - 1}]
    set h [lindex $starts 0]
    set t [string range $text 0 [expr {$h - 1}]][string repeat " " [expr {$a - $h}]][string range $text $a $b]
    return [libfig_parse $t]
}

# the chain of group indices from the top down to group g
proc libfig_chain {p g} {
    set c {}
    while {$g >= 0} { set c [linsert $c 0 $g]; set g [lindex [dict get $p groups] $g 2] }
    return $c
}

# a readable place: "cell X, pin A, timing related_pin B, cell_rise" (anonymous groups by their
# related_pin or when)
proc libfig_place {p g} {
    set parts {}
    foreach i [libfig_chain $p $g] {
        lassign [lindex [dict get $p groups] $i] type name - - - attrs
        if {$type eq "library"} continue
        if {$name ne ""} { lappend parts "$type $name"; continue }
        set s $type
        foreach k {related_pin when} { if {[dict exists $attrs $k]} { append s " $k [dict get $attrs $k]"; break } }
        lappend parts $s
    }
    if {![llength $parts]} { return library }
    return [join $parts ", "]
}

# the kind of the numbers of statement attr in group g: time, cap, energy, leakage or other
proc libfig_kind {p g attr} {
    set groups [dict get $p groups]
    set type [expr {$g >= 0 ? [lindex $groups $g 0] : ""}]
    if {$attr in {values value}} { set attr $type }
    if {[regexp {^index_([12])$} $attr -> k]} {
        # the template's variable: *transition* a time, *capacitance* a capacitance
        set tpl [lindex $groups $g 1]
        foreach t $groups {
            if {[lindex $t 0] in {lu_table_template power_lut_template} && [lindex $t 1] eq $tpl} {
                set v [expr {[dict exists [lindex $t 5] variable_$k] ? [dict get [lindex $t 5] variable_$k] : ""}]
                if {[string match *transition* $v]} { return time }
                if {[string match *capacitance* $v]} { return cap }
            }
        }
        return other
    }
    return [expr {[dict exists $::libfig_kinds $attr] ? [dict get $::libfig_kinds $attr] : "other"}]
}

# the units of the kinds from the library header: time_unit, capacitive_load_unit,
# leakage_power_unit; energy = capacitance x voltage (the header's pF x V = pJ)
proc libfig_units {text} {
    set u [dict create time ? cap ? energy ? leakage ? other ""]
    if {[regexp {time_unit\s*:\s*"1(\w+)"} $text -> x]} { dict set u time $x }
    if {[regexp {capacitive_load_unit\s*\(\s*1\s*,\s*(\w+)\s*\)} $text -> x]} { dict set u cap [string map {pf pF ff fF} $x] }
    if {[regexp {leakage_power_unit\s*:\s*"1(\w+)"} $text -> x]} { dict set u leakage $x }
    if {[dict get $u cap] eq "pF" && [regexp {voltage_unit\s*:\s*"1V"} $text]} { dict set u energy pJ }
    return $u
}

# the statement (index into stmts) whose value holds offset off, or -1 (statements are in file
# order: a bisection over their starts)
proc libfig_stmt_at {p off} {
    set st [dict get $p stmts]
    set lo 0; set hi [expr {[llength $st] - 1}]; set k -1
    while {$lo <= $hi} {
        set m [expr {($lo + $hi) / 2}]
        if {[lindex $st $m 2] <= $off} { set k $m; set lo [expr {$m + 1}] } else { set hi [expr {$m - 1}] }
    }
    return [expr {$k >= 0 && $off <= [lindex $st $k 3] ? $k : -1}]
}

# the innermost group whose text holds offset off, or -1
proc libfig_group_at {p off} {
    set k -1; set i 0
    foreach g [dict get $p groups] {
        if {[lindex $g 3] > $off} break
        if {$off <= [lindex $g 4]} { set k $i }
        incr i
    }
    return $k
}

# numbers of a value text with their offsets (relative to the text): list of {start end}
proc libfig_numbers {v} {
    return [regexp -all -inline -indices {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?} $v]
}
