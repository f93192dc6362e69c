# STA point check: what OpenSTA computes for a cell arc at a given input slew and load, against a
# reference. Reads a points table (TSV, a "# name name ..." header line, one row per point) in
# either of the shared layouts:
#   c-gf-load:    corner cell output related_pin condition slew load figure reference liberty_now
#   c-arc-states: corner cell output related_pin timing_sense side_inputs slew load figure reference liberty_now
# (slew: 20-80 % in ns; load: pF; figure: cell_rise, cell_fall, rise_transition or fall_transition;
# condition / side_inputs: "PIN=0|1" terms, the rest is prose). Per corner one OpenSTA run
# (sta -no_init -exit) on the Liberty file LIBDIR/octim_sc18__<corner name>.lib: one instance of the
# cell per row in a generated Verilog netlist, each pin on its own port; set_input_transition on the
# related pin (the 20-80 % slew converted to the library's slew thresholds and derate),
# set_load on the output, set_case_analysis on the named side inputs (OpenSTA then leaves out the
# timing groups whose `when` is false: the row's group is picked by its condition; with no `when`
# the groups of the related pin apply, filtered by timing_sense when the row gives one), and
# report_checks from the related pin's edge (by the group's sense) to the figure's output edge: the
# cell's delay and output slew on that path (the larger where several edges or groups apply), the
# slew converted back to 20-80 %. One result line per row: PASS when |STA - value| <= tol x |value|,
# else FAIL with both.
# usage: tclsh checks/points/sta_points.tcl NAME TSV LIBDIR ?-column reference|liberty_now? ?-tol 0.10? ?-check sta_points?
#   NAME: the case's name in the result lines; -column: the column compared (liberty_now: what the
#   case's author read from the Liberty of the day, to show this reads tables the same way)
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
source [file join $root char corners.tcl]
source [file join $root char libread.tcl]
lassign $argv name tsv libdir
set opt [dict create -column reference -tol 0.10 -check sta_points -work [file join $root build points]]
foreach {k v} [lrange $argv 3 end] {
    if {![dict exists $opt $k]} { error "sta_points.tcl: unknown option '$k' (known: [dict keys $opt])" }
    dict set opt $k $v
}
set col [dict get $opt -column]; set tol [dict get $opt -tol]; set chk [dict get $opt -check]
if {![file exists $tsv]} { puts "FAIL $chk $name: $tsv missing (the shared cases are read in place from ../shared)"; exit 0 }

# ---- the rows -------------------------------------------------------------------------------
# the header's column names mapped to ours
proc colname {h} {
    foreach {pat n} {corner corner cell cell output output related_pin related timing_sense sense condition cond
        side_inputs cond input_slew* slew load* load figure figure reference* reference liberty_now* liberty_now} {
        if {[string match $pat $h]} { return $n }
    }
    return ""
}
set f [open $tsv]; set lines [split [read $f] \n]; close $f
set cols {}; set rows {}
foreach l $lines {
    if {[string trim $l] eq ""} continue
    if {[string match "#*" $l]} {
        if {![llength $cols]} { set cols [lmap h [split [string trim [string range $l 1 end]] \t] {colname [string trim $h]}] }
        continue
    }
    if {![llength $cols]} { puts "FAIL $chk $name: $tsv has no header line"; exit 0 }
    set r {}
    foreach c $cols v [split $l \t] { if {$c ne ""} { dict set r $c [string trim $v] } }
    foreach c [list corner cell output related slew load figure $col] {
        if {![dict exists $r $c] || [dict get $r $c] eq ""} { puts "FAIL $chk $name: row '$l' has no $c"; exit 0 }
    }
    lappend rows $r
}
if {![llength $rows]} { puts "FAIL $chk $name: no rows in $tsv"; exit 0 }

# ---- the library ----------------------------------------------------------------------------
# header facts: time and capacitance units, delay and slew thresholds, slew derate
proc libhead {t} {
    set h [dict create time 1.0 cap 1.0 derate 1.0]
    if {[regexp {time_unit\s*:\s*"?1(ps|ns)"?} $t -> u]} { dict set h time [expr {$u eq "ps" ? 1e-3 : 1.0}] }
    if {[regexp {capacitive_load_unit\s*\(\s*1\s*,\s*(pf|ff)\s*\)} $t -> u]} { dict set h cap [expr {$u eq "ff" ? 1e-3 : 1.0}] }
    if {[regexp {slew_derate_from_library\s*:\s*([0-9.]+)} $t -> v]} { dict set h derate $v }
    foreach k {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall} {
        dict set h $k [expr {[regexp "$k\\s*:\\s*(\[0-9.\]+)" $t -> v] ? $v : ([string match *upper* $k] ? 80 : ([string match *lower* $k] ? 20 : 50))}]
    }
    return $h
}
# a cell's pins {name direction} and its timing groups of (output, related): list of {sense when}
proc cellinfo {t cell out rel} {
    set top [lindex [libr_parse [libr_cell_text $t $cell]] 0]
    set pins {}; set groups {}
    foreach p [lindex $top 3] {
        if {[lindex $p 0] ne "pin"} continue
        lassign $p - pn pa kids
        lappend pins $pn [expr {[dict exists $pa direction] ? [dict get $pa direction] : "input"}]
        if {$pn ne $out} continue
        foreach g $kids {
            lassign $g type - ga
            if {$type ne "timing" || ![dict exists $ga related_pin] || [dict get $ga related_pin] ne $rel} continue
            set sense [expr {[dict exists $ga timing_sense] ? [dict get $ga timing_sense] : "non_unate"}]
            lappend groups [list $sense [expr {[dict exists $ga when] ? [dict get $ga when] : ""}]]
        }
    }
    return [list $pins $groups]
}
# 20-80 % slew -> the library's slew measure, of an input edge (rise|fall)
proc tolib {h s edge} {
    set span [expr {[dict get $h slew_upper_threshold_pct_$edge] - [dict get $h slew_lower_threshold_pct_$edge]}]
    return [expr {$s * $span / 60.0 / [dict get $h derate]}]
}
proc from_lib {h s edge} {
    set span [expr {[dict get $h slew_upper_threshold_pct_$edge] - [dict get $h slew_lower_threshold_pct_$edge]}]
    return [expr {$s * [dict get $h derate] * 60.0 / $span}]
}

# ---- one OpenSTA run per corner -------------------------------------------------------------
file mkdir [dict get $opt -work]
set out {}
foreach corner [lsort -unique [lmap r $rows {dict get $r corner}]] {
    set idx [lsearch -all -exact [lmap r $rows {dict get $r corner}] $corner]
    if {![dict exists $::octim_corners $corner]} { foreach i $idx { dict set out $i "no corner '$corner' in char/corners.tcl" }; continue }
    set lib [file join $libdir octim_sc18__[dict get $::octim_corners $corner name].lib]
    if {![file exists $lib]} { foreach i $idx { dict set out $i "no library $lib" }; continue }
    set h [open $lib]; set text [read $h]; close $h
    set head [libhead $text]
    set bad ""
    foreach k {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall} {
        if {[dict get $head $k] != 50} { set bad "$k [dict get $head $k] (the references are 50 %-50 % delays)" }
    }
    if {$bad ne ""} { foreach i $idx { dict set out $i $bad }; continue }
    set v "// sta_points.tcl: one instance per point ($tsv, $corner)\nmodule top ("
    set ports {}; set body ""; set sdc ""; set rep ""; set runs {}
    foreach i $idx {
        set r [lindex $rows $i]
        set cell [dict get $r cell]; set o [dict get $r output]; set rel [dict get $r related]; set fig [dict get $r figure]
        if {[catch {cellinfo $text $cell $o $rel} ci]} { dict set out $i "no cell $cell in $lib"; continue }
        lassign $ci pins groups
        if {[dict exists $r sense]} { set groups [lsearch -all -inline -index 0 -exact $groups [dict get $r sense]] }
        if {![llength $groups]} { dict set out $i "no timing group $rel -> $o[expr {[dict exists $r sense] ? " ([dict get $r sense])" : ""}] in $cell"; continue }
        if {![dict exists $pins $rel] || ![dict exists $pins $o]} { dict set out $i "no pin $rel or $o in $cell"; continue }
        if {$fig ni {cell_rise cell_fall rise_transition fall_transition}} { dict set out $i "unknown figure $fig"; continue }
        set oe [expr {$fig in {cell_rise rise_transition} ? "rise" : "fall"}]
        # the related pin's edges that give this output edge, by the groups' senses
        set ies {}
        foreach g $groups {
            switch [lindex $g 0] {
                positive_unate { lappend ies $oe }
                negative_unate { lappend ies [expr {$oe eq "rise" ? "fall" : "rise"}] }
                default { lappend ies rise fall }
            }
        }
        set ies [lsort -unique $ies]
        set conns {}
        dict for {pn dir} $pins {
            lappend ports "p${i}_$pn"
            append body "  [expr {$dir eq "output" ? "output" : "input"}] p${i}_$pn;\n"
            lappend conns ".${pn}(p${i}_$pn)"
        }
        append body "  $cell u$i ([join $conns {, }]);\n"
        # case analysis on the named side inputs
        set cond [expr {[dict exists $r cond] ? [dict get $r cond] : ""}]
        foreach {- pn pv} [regexp -all -inline {([A-Za-z_]\w*)\s*=\s*([01])\M} $cond] {
            if {![dict exists $pins $pn]} { dict set out $i "side input $pn not a pin of $cell"; break }
            append sdc "set_case_analysis $pv \[get_ports p${i}_$pn\]\n"
        }
        if {[dict exists $out $i]} continue
        # the other inputs' arcs to the output off: OpenSTA's slew at a pin is the worst over the arcs
        # into it (a constant side input's own arc, at its default zero slew, would set it)
        dict for {pn dir} $pins {
            if {$dir ne "output" && $pn ne $rel} { append sdc "set_disable_timing -from $pn -to $o \[get_cells u$i\]\n" }
        }
        set cap [expr {[dict get $r load] / [dict get $head cap]}]
        append sdc "set_load $cap \[get_ports p${i}_$o\]\n"
        foreach ie $ies {
            set s [expr {[tolib $head [dict get $r slew] $ie] / [dict get $head time]}]
            append rep "set_input_transition -$ie $s \[get_ports p${i}_$rel\]\n"
            append rep "puts \"OCTIM point $i $ie\"\n"
            append rep "report_checks -${ie}_from \[get_ports p${i}_$rel\] -${oe}_to \[get_ports p${i}_$o\] -path_delay max -fields {slew} -digits 6\n"
        }
        dict set runs $i [list $ies $oe u$i/$o]
    }
    if {![dict size $runs]} continue
    set base [file join [dict get $opt -work] $name.$corner]
    set h [open $base.v w]; puts $h "$v[join $ports {, }]);\n$body\endmodule"; close $h
    set h [open $base.tcl w]
    puts $h "read_liberty $lib\nread_verilog $base.v\nlink_design top\nset sta_report_unconstrained_paths 1\n$sdc$rep"
    close $h
    catch {exec sta -no_init -no_splash -exit $base.tcl 2>@1} log
    set h [open $base.log w]; puts $h $log; close $h
    # the output pin's line after each marker: slew, delay (its increment), time
    set cur ""; set got {}
    foreach l [split $log \n] {
        if {[regexp {^OCTIM point (\d+) (\w+)} $l -> ci ce]} { set cur [list $ci $ce]; continue }
        if {$cur eq ""} continue
        lassign $cur ci ce
        set pin [lindex [dict get $runs $ci] 2]
        if {[regexp "^\\s*(\[-0-9.\]+)\\s+(\[-0-9.\]+)\\s+(\[-0-9.\]+)\\s+\[\\^v\]\\s+[string map {/ \\/} $pin] \\(" $l -> sl dl -]} {
            dict set got $ci $ce [list $dl $sl]
            set cur ""
        }
    }
    dict for {i run} $runs {
        lassign $run ies oe
        set r [lindex $rows $i]
        set vals {}
        foreach ie $ies {
            if {![dict exists $got $i $ie]} continue
            lassign [dict get $got $i $ie] dl sl
            lappend vals [expr {[string match cell_* [dict get $r figure]] ? $dl * [dict get $head time] : [from_lib $head [expr {$sl * [dict get $head time]}] $oe]}]
        }
        if {![llength $vals]} { dict set out $i "no path from $ies at [dict get $r related] to $oe at [dict get $r output] (see $base.log)"; continue }
        dict set out $i [tcl::mathfunc::max {*}$vals]
    }
}

# ---- the result lines -----------------------------------------------------------------------
set i 0
foreach r $rows {
    set subj "$name [dict get $r corner] [dict get $r cell] [dict get $r related]->[dict get $r output] [dict get $r figure]"
    set at "slew [dict get $r slew] ns, load [dict get $r load] pF[expr {[dict exists $r cond] ? " ([dict get $r cond])" : ""}]"
    set want [dict get $r $col]
    if {![dict exists $out $i] || ![string is double -strict [dict get $out $i]]} {
        puts "FAIL $chk $subj: $at: [expr {[dict exists $out $i] ? [dict get $out $i] : "not computed"}]"
    } else {
        set got [dict get $out $i]
        set d [expr {($got - $want) / abs($want)}]
        puts "[expr {abs($d) <= $tol ? "PASS" : "FAIL"}] $chk $subj: $at: STA [format %.5f $got] ns, $col [format %.5f $want] ns ([format %+.1f [expr {100 * $d}]] %, limit [format %g [expr {100 * $tol}]] %)"
    }
    incr i
}
