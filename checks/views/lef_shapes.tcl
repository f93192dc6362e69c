# LEF shapes check: the library LEF (views/mklef.tcl) keeps every shape Magic wrote for a cell
# (build/cells/<c>/<c>.lef): a pin's shape as that pin's PORT or as OBS (mklef cuts a wide signal
# pin to its access shapes), an OBS shape as OBS; a PORT shape of the library is one Magic wrote for
# that pin, and every pin keeps at least one. One result line per cell.
# usage: tclsh lef_shapes.tcl LIB.lef CELLDIR CELL...
lassign $argv lib celldir
set cells [lrange $argv 2 end]

# the text of a file
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }

# the shapes of a MACRO's text: dict "pin NAME" or "obs" -> dict "layer x0 y0 x1 y1" -> count
proc macro_shapes {text} {
    set d {}; set owner ""; set layer ""
    foreach l [split $text \n] {
        set w [regexp -inline -all {\S+} $l]
        switch -- [lindex $w 0] {
            PIN { set owner [list pin [lindex $w 1]]; dict set d $owner {} }
            OBS { set owner obs }
            LAYER { set layer [lindex $w 1] }
            RECT { if {$owner ne ""} { dict update d $owner s { dict incr s [join [list $layer {*}[lrange $w 1 4]]] } } }
            END { if {[llength $w] == 2 && $owner eq [list pin [lindex $w 1]]} { set owner "" } }
        }
    }
    return $d
}

# the problems of one cell: magic and lib are macro_shapes dicts
proc cell_problems {magic lib} {
    set bad {}
    set libobs [expr {[dict exists $lib obs] ? [dict get $lib obs] : {}}]
    dict for {owner shapes} $magic {
        set port [expr {[dict exists $lib $owner] ? [dict get $lib $owner] : {}}]
        if {$owner ne "obs" && ![dict size $port] && [dict size $shapes]} { lappend bad "[lindex $owner 1] has no PORT shape" }
        dict for {s n} $shapes {
            set have [expr {[dict exists $libobs $s] ? [dict get $libobs $s] : 0}]
            if {$owner ne "obs" && [dict exists $port $s]} { incr have [dict get $port $s] }
            if {$have < $n} { lappend bad "[join $owner] $s missing" }
        }
    }
    dict for {owner shapes} $lib {
        if {$owner eq "obs"} continue
        dict for {s n} $shapes {
            if {![dict exists $magic $owner $s]} { lappend bad "[join $owner] $s not a shape Magic wrote for it" }
        }
    }
    return $bad
}

# the MACRO texts of a LEF file: dict name -> the lines between MACRO and END (one pass)
proc lef_macros {text} {
    set d {}; set cur ""; set lines {}
    foreach l [split $text \n] {
        if {$cur eq ""} {
            if {[regexp {^MACRO (\S+)$} $l -> cur]} { set lines {} }
        } elseif {$l eq "END $cur"} {
            dict set d $cur [join $lines \n]; set cur ""
        } else { lappend lines $l }
    }
    return $d
}

set libmacros [lef_macros [slurp $lib]]
foreach c $cells {
    set f [file join $celldir $c $c.lef]
    if {![file exists $f]} { puts "FAIL lef_shapes cell/$c: no $f"; continue }
    set mm [lef_macros [slurp $f]]
    if {![dict exists $mm $c]} { puts "FAIL lef_shapes cell/$c: no MACRO in $f"; continue }
    if {![dict exists $libmacros $c]} { puts "FAIL lef_shapes cell/$c: no MACRO in $lib"; continue }
    set magic [macro_shapes [dict get $mm $c]]; set libs [macro_shapes [dict get $libmacros $c]]
    set bad [cell_problems $magic $libs]
    set n 0; dict for {o s} $magic { dict for {k v} $s { incr n $v } }
    set moved 0
    dict for {o s} $magic {
        if {$o eq "obs"} continue
        dict for {k v} $s { if {![dict exists $libs $o $k]} { incr moved $v } }
    }
    if {[llength $bad]} {
        puts "FAIL lef_shapes cell/$c: [join [lrange $bad 0 2] {; }]"
    } else {
        puts "PASS lef_shapes cell/$c: all $n shapes Magic wrote kept ($moved pin shapes as OBS)"
    }
}
