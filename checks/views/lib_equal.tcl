# Regenerated Liberty = committed Liberty, number by number: every token equal, numbers equal in
# value (the same figure spelled 0.0021850 or 0.002185 is equal; one step in the last printed
# digit is not). No tolerance, from the evidence: the regenerated Liberty of a clean clone is
# byte-identical to the committed one (the clean-clone runs of reports/runtime.md since libm was
# pinned; char/libm_check.sh shows the groups byte-identical with the CPU's libm variant changed;
# bench netlists keep 3 significant digits of each R and C, char/bench.tcl), so any difference is
# a stale or edited file. The former "1 % or 0.0002 in any unit" let a 9 % pin-capacitance edit
# through (issue 22). Prints the first difference (its cell, pin, group and attribute, both
# values, the kind of figure and unit, the relative step) and how many numbers differ; exit 1 if any.
# usage: tclsh checks/views/lib_equal.tcl REGENERATED COMMITTED
#   or source it and call lib_equal REGENERATED COMMITTED ("" when equal, else the message)
source [file join [file dirname [file normalize [info script]]] libfig.tcl]

set ::lib_equal_re {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?|[^\s0-9.+-]+|[-+.]}
# files that do not change while a caller runs (it sets this): read once
set ::lib_equal_keep {}
# the text of a file
proc lib_equal_text {f} {
    set key [file normalize $f]
    if {[info exists ::lib_equal_cache($key)]} { return $::lib_equal_cache($key) }
    set h [open $f]; set t [read $h]; close $h
    if {$key in $::lib_equal_keep} { set ::lib_equal_cache($key) $t }
    return $t
}

# two tokens equal: the same text, or two numbers of the same value
proc lib_equal_same {x y} {
    expr {$x eq $y || ([string is double -strict $x] && [string is double -strict $y] && $x == $y)}
}

# compare the tokens of two texts: {n first} (differing tokens; the first as {offset-in-b x y}),
# and the token counts when they differ
proc lib_equal_tokens {ta tb {base 0}} {
    set xa [regexp -all -inline $::lib_equal_re $ta]; set xb [regexp -all -inline $::lib_equal_re $tb]
    set first {}; set nd 0; set k -1
    for {set i 0} {$i < min([llength $xa], [llength $xb])} {incr i} {
        set x [lindex $xa $i]; set y [lindex $xb $i]
        if {$x eq $y || [lib_equal_same $x $y]} continue
        if {$k < 0} { set k $i }
        incr nd
    }
    if {[llength $xa] != [llength $xb] && $k < 0} { set k [expr {min([llength $xa], [llength $xb])}] }
    if {$k >= 0} {
        set off [lindex [regexp -all -inline -indices $::lib_equal_re $tb] $k 0]
        if {$off eq ""} { set off [string length $tb] }
        set first [list [expr {$base + $off}] [lindex $xa $k] [lindex $xb $k]]
    }
    return [list $nd $first [llength $xa] [llength $xb]]
}

# the message for a difference at offset off of committed text tb (x regenerated, y committed)
proc lib_equal_report {tb off x y} {
    set line [expr {[regexp -all "\n" [string range $tb 0 $off]] + 1}]
    set p [libfig_parse_near $tb $off]
    set units [libfig_units $tb]
    set k [libfig_stmt_at $p $off]
    set where "outside any attribute"; set kind other
    if {$k < 0 && [set g [libfig_group_at $p $off]] >= 0} { set where "[libfig_place $p $g] (its header or between its statements)" }
    if {$k >= 0} {
        lassign [lindex [dict get $p stmts] $k] attr g
        set kind [libfig_kind $p $g $attr]
        set where "[libfig_place $p $g]: $attr"
    }
    set msg "line $line, $where: '$x' regenerated, '$y' committed"
    if {[string is double -strict $x] && [string is double -strict $y]} {
        append msg " ($kind[expr {[dict get $units $kind] ne "" ? " in [dict get $units $kind]" : ""}]"
        if {$x != 0} { append msg [format ", %+.3g %%" [expr {100.0 * ($y - $x) / abs($x)}]] }
        append msg ")"
    }
    return $msg
}

# compare: "" when equal, else the message. Line by line when both have as many lines (only the
# lines that differ are split into tokens), else token by token over the whole text
proc lib_equal {a b} {
    set ta [lib_equal_text $a]; set tb [lib_equal_text $b]
    if {$ta eq $tb} { return "" }
    set la [split $ta \n]; set lb [split $tb \n]
    if {[llength $la] == [llength $lb]} {
        set nd 0; set first {}; set off 0
        foreach x $la y $lb {
            if {$x ne $y} {
                lassign [lib_equal_tokens $x $y $off] n f na nb
                if {$na != $nb} { set nd -1; break }
                incr nd $n
                if {$n && $first eq ""} { set first $f }
            }
            incr off [expr {[string length $y] + 1}]
        }
        if {$nd == 0} { return "" }
        if {$nd > 0} { return "first difference [lib_equal_report $tb {*}$first]; $nd differing tokens in all" }
    }
    lassign [lib_equal_tokens $ta $tb] nd first na nb
    if {$first eq ""} { return "" }
    set m "first difference [lib_equal_report $tb {*}$first]"
    if {$na != $nb} { return "token count $na regenerated, $nb committed; $m" }
    return "$m; $nd differing tokens in all"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv a b
    set m [lib_equal $a $b]
    if {$m eq ""} { exit 0 }
    puts $m; exit 1
}
