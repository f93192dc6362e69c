# A small Liberty reader for the characteriser's own checks (char/speed.tcl, char/vs_kit.tcl):
# one cell group of a file, parsed into nodes, and its tables and pin capacitances as flat records.
# Reads both our files and the kit's (quoted or bare values, "\" line continuations, comments).

# the text of cell group `cell` in Liberty text `t` (brace-matched), or an error naming the file
proc libr_cell_text {t cell {file ?}} {
    if {![regexp -indices "cell\\s*\\(\\s*\"?$cell\"?\\s*\\)\\s*\\\{" $t m]} { error "libread: no cell $cell in $file" }
    set depth 0
    for {set i [lindex $m 1]} {$i < [string length $t]} {incr i} {
        set ch [string index $t $i]
        if {$ch eq "\{"} { incr depth } elseif {$ch eq "\}"} { incr depth -1; if {$depth == 0} break }
    }
    return [string range $t [lindex $m 0] $i]
}

# parse Liberty text into a list of nodes {type args attrs kids}; attrs: name -> value (a complex
# attribute such as values(...) keeps its argument text)
proc libr_parse {t} {
    set t [regsub -all {/\*.*?\*/} $t ""]
    set t [regsub -all {\\\n} $t " "]
    set pos 0
    return [libr_nodes $t pos]
}
# the nodes from pos up to a closing brace or the end (pos is advanced past them)
proc libr_nodes {t posv} {
    upvar $posv pos
    set nodes {}
    while {1} {
        regexp -start $pos -indices {\A\s*} $t ws
        set pos [expr {[lindex $ws 1] + 1}]
        if {$pos >= [string length $t]} break
        if {[string index $t $pos] eq "\}"} { incr pos; break }
        if {![regexp -start $pos -indices {\A[A-Za-z_][\w.]*} $t m]} {
            error "libread: unexpected '[string range $t $pos [expr {$pos + 20}]]'"
        }
        set name [string range $t {*}$m]
        set pos [expr {[lindex $m 1] + 1}]
        regexp -start $pos -indices {\A\s*} $t ws; set pos [expr {[lindex $ws 1] + 1}]
        set ch [string index $t $pos]
        if {$ch eq ":"} {
            set e [string first ";" $t $pos]
            set v [string trim [string range $t [expr {$pos + 1}] [expr {$e - 1}]]]
            lappend nodes [list attr $name [string trim $v \"] {}]
            set pos [expr {$e + 1}]
        } elseif {$ch eq "("} {
            set e [string first ")" $t $pos]
            set args [string range $t [expr {$pos + 1}] [expr {$e - 1}]]
            set pos [expr {$e + 1}]
            regexp -start $pos -indices {\A\s*} $t ws; set pos [expr {[lindex $ws 1] + 1}]
            if {[string index $t $pos] eq "\{"} {
                incr pos
                set kids [libr_nodes $t pos]
                set attrs {}
                foreach k $kids { if {[lindex $k 0] eq "attr"} { dict set attrs [lindex $k 1] [lindex $k 2] } }
                lappend nodes [list $name [string trim $args " \""] $attrs [lsearch -all -inline -not -index 0 $kids attr]]
            } else {
                if {[string index $t $pos] eq ";"} { incr pos }
                lappend nodes [list attr $name $args {}]
            }
        } else {
            error "libread: '$name' followed by '[string range $t $pos [expr {$pos + 20}]]'"
        }
    }
    return $nodes
}
# numbers of a string
proc libr_nums {s} { return [regexp -all -inline {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?} $s] }

# the records of one cell of Liberty file `file`: a list of dicts
#   {kind table pin OUT related IN sense S grp cell_rise|... i1 {...} i2 {...} rows {{...} ...}}
#   {kind cap pin IN capacitance C rise_capacitance R fall_capacitance F}
#   {kind inpower pin IN grp rise_power|fall_power i1 {...} row {...}}
# sense: positive/negative/non ("" for internal power)
proc libr_records {file cell} {
    set h [open $file]; set t [read $h]; close $h
    set top [lindex [libr_parse [libr_cell_text $t $cell $file]] 0]
    set recs {}
    foreach p [lindex $top 3] {
        if {[lindex $p 0] ne "pin"} continue
        set pin [lindex $p 1]; set a [lindex $p 2]
        if {[dict exists $a direction] && [dict get $a direction] eq "input"} {
            set r [dict create kind cap pin $pin]
            foreach k {capacitance rise_capacitance fall_capacitance} { if {[dict exists $a $k]} { dict set r $k [dict get $a $k] } }
            lappend recs $r
            # an input pin's own internal power (1-D in its slew): kind inpower
            foreach g [lindex $p 3] {
                if {[lindex $g 0] ne "internal_power"} continue
                foreach k [lindex $g 3] {
                    lassign $k grp - ka
                    if {![dict exists $ka values]} continue
                    lappend recs [dict create kind inpower pin $pin grp $grp i1 [libr_nums [dict get $ka index_1]] \
                        row [libr_nums [dict get $ka values]]]
                }
            }
            continue
        }
        foreach g [lindex $p 3] {
            lassign $g type - ga kids
            if {$type ni {timing internal_power}} continue
            set rel [expr {[dict exists $ga related_pin] ? [dict get $ga related_pin] : ""}]
            set sense [expr {[dict exists $ga timing_sense] ? [string map {_unate ""} [dict get $ga timing_sense]] : ""}]
            foreach k $kids {
                lassign $k grp - ka
                if {![dict exists $ka values]} continue
                set rows [lmap r [regexp -all -inline {"[^"]*"} [dict get $ka values]] {libr_nums $r}]
                lappend recs [dict create kind table pin $pin related $rel sense $sense grp $grp \
                    i1 [libr_nums [dict get $ka index_1]] i2 [libr_nums [dict get $ka index_2]] rows $rows]
            }
        }
    }
    return $recs
}

# the leakage of one cell of Liberty file `file`: {cell VALUE states {WHEN VALUE ...}}; WHEN is the
# group's when string as written (cell: cell_leakage_power, "" when absent)
proc libr_leakage {file cell} {
    set h [open $file]; set t [read $h]; close $h
    set top [lindex [libr_parse [libr_cell_text $t $cell $file]] 0]
    set a [lindex $top 2]
    set r [dict create cell [expr {[dict exists $a cell_leakage_power] ? [dict get $a cell_leakage_power] : ""}] states {}]
    foreach g [lindex $top 3] {
        lassign $g type - ga
        if {$type ne "leakage_power" || ![dict exists $ga value]} continue
        dict set r states [expr {[dict exists $ga when] ? [dict get $ga when] : ""}] [dict get $ga value]
    }
    return $r
}
# the literals of a when string ("A&!B" and "!B & A" give the same sorted list {!B A})
proc libr_when_set {w} { return [lsort [lmap x [split [string map {" " ""} $w] &] {string trim $x}]] }

# bilinear interpolation of a table record (i1 slews, i2 loads, rows[slew][load]) at (s, l), as
# STA looks a table up (extrapolated linearly from the end segments outside the indices)
proc libr_interp {rec s l} {
    set i1 [dict get $rec i1]; set i2 [dict get $rec i2]; set rows [dict get $rec rows]
    set a [expr {min(max([lsearch -bisect -real $i1 $s], 0), [llength $i1] - 2)}]
    set b [expr {min(max([lsearch -bisect -real $i2 $l], 0), [llength $i2] - 2)}]
    lassign [lrange $i1 $a [expr {$a + 1}]] s0 s1
    lassign [lrange $i2 $b [expr {$b + 1}]] l0 l1
    set u [expr {($s - $s0) / double($s1 - $s0)}]; set v [expr {($l - $l0) / double($l1 - $l0)}]
    set q00 [lindex $rows $a $b]; set q01 [lindex $rows $a [expr {$b + 1}]]
    set q10 [lindex $rows [expr {$a + 1}] $b]; set q11 [lindex $rows [expr {$a + 1}] [expr {$b + 1}]]
    return [expr {(1 - $u) * (1 - $v) * $q00 + (1 - $u) * $v * $q01 + $u * (1 - $v) * $q10 + $u * $v * $q11}]
}
