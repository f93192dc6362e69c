# Kit-copy cases: every row of each set's cases.tsv is written by the set's make_case.py
# (checks/xor/gen_rows.py) and the kit-copy check runs once over all of them (checks/xor/xor_kit.py),
# both in one KLayout process (checks/xor/kit_cases.py); each row's verdict must be the expected one. One
# result line a row; a set whose cases.tsv or make_case.py is missing, or has no rows, is one FAIL
# line, never a skip.
# cases.tsv columns (tab-separated, # comments): kit cell, name given, dy (um), expected verdict
# ("FAIL (copy of KIT)": a FAIL line naming KIT; "PASS": a PASS line), optionally a fifth column of
# key=value options handed to make_case.py as further -rd values.
# usage: tclsh kit_cases.tcl OUTDIR KIT.gds SET CASES.tsv MAKE_CASE.py [SET CASES.tsv MAKE_CASE.py ...]
#        (result lines on stdout)

namespace eval octim::kitcases { variable dir [file dirname [file normalize [info script]]] }

# the rows of a cases.tsv as a list of dicts (kit name dy expect opts)
proc octim::kitcases::read_rows {tsv} {
    set rows {}
    set f [open $tsv]
    foreach line [split [read $f] \n] {
        if {[string trim $line] eq "" || [string match #* $line]} continue
        lassign [split $line \t] kit name dy expect opts
        lappend rows [dict create kit $kit name $name dy $dy expect $expect opts [string trim $opts]]
    }
    close $f
    return $rows
}

# run one KLayout batch script, its output into LOG; 1 when it exited cleanly
proc octim::kitcases::klayout {log args} {
    expr {![catch {exec klayout -b {*}$args >& $log}]}
}

# the verdict of one row: PASS/FAIL line comparing the check's line GOT with EXPECT
proc octim::kitcases::judge {item expect got} {
    set short [string range $got 0 220]
    if {$got eq ""} { return "FAIL kit_embed $item: no result from the kit-copy check" }
    if {[regexp {^FAIL \(copy of (\S+)\)} $expect -> kit]} {
        if {[string match "FAIL kit_xor *hold a copy of*" $got] && [string first "$kit (" $got] >= 0} {
            return "PASS kit_embed $item: caught, names $kit ($short)"
        }
        return "FAIL kit_embed $item: expected a FAIL naming $kit, got: $short"
    }
    if {$expect eq "PASS"} {
        if {[string match "PASS kit_xor *" $got]} { return "PASS kit_embed $item: passes as expected ($short)" }
        return "FAIL kit_embed $item: expected PASS, got: $short"
    }
    return "FAIL kit_embed $item: unknown expected verdict '$expect'"
}

proc octim::kitcases::main {outdir kitgds args} {
    variable dir
    file delete -force $outdir; file mkdir $outdir
    set gl [open $outdir/rows.txt w]; set il [open $outdir/items.txt w]
    set all {}
    foreach {set tsv gen} $args {
        if {![file readable $tsv] || ![file readable $gen]} {
            puts "FAIL kit_embed $set: [file dirname $tsv] not found (cases.tsv and make_case.py are read in place; CI keeps ../shared beside the checkout)"
            continue
        }
        set rows [read_rows $tsv]
        if {[llength $rows] == 0} { puts "FAIL kit_embed $set: $tsv has no rows"; continue }
        set n 0
        foreach r $rows {
            incr n
            set gds [file normalize $outdir/$set/$n/[dict get $r name].gds]
            file mkdir [file dirname $gds]
            puts $gl "gen=[file normalize $gen] kit=[dict get $r kit] name=[dict get $r name] dy=[dict get $r dy] out=$gds [dict get $r opts]"
            puts $il "$set/$n $gds [dict get $r name]"
            lappend all $set/$n $r
        }
    }
    close $gl; close $il
    if {[llength $all] == 0} return
    if {![klayout $outdir/klayout.log -r $dir/kit_cases.py -rd dir=$dir -rd rows=$outdir/rows.txt \
              -rd kit=$kitgds -rd itemlist=$outdir/items.txt -rd out=$outdir/xor.txt]} {
        puts "FAIL kit_embed all: the kit-copy check failed, see $outdir/klayout.log"; return
    }
    set got {}
    set f [open $outdir/xor.txt]
    foreach line [split [read $f] \n] {
        if {[regexp {^\S+ kit_xor cell/(\S+):} $line -> lab]} { dict set got $lab $line }
    }
    close $f
    foreach {lab r} $all {
        set g [expr {[dict exists $got $lab] ? [dict get $got $lab] : ""}]
        puts [judge "$lab.[dict get $r kit]" [dict get $r expect] $g]
    }
}

octim::kitcases::main {*}$argv
