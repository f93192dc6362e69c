# Re-simulation check of a sequential cell in a Liberty file: its setup constraint (the larger of
# the rise and fall tables at the middle) re-measured by the characteriser's own bench and search
# (char/seqchar.tcl; the search starts at the table's value and ends within TOL, 5 ps, above the
# root wherever it starts, given one pass/fail crossing: the table moves the result by less than
# TOL) at a clock slew and a data slew that are not table indices (midway between the 2nd and
# 3rd), compared with the table's bilinear interpolation: within 10 % of the re-simulated value,
# either way (it was relative to the table, which let a table up to 11.1 % high pass and failed
# one 9.1 % low: issue 22). One result line.
# usage: tclsh char/verify_seq.tcl LIB CELL CORNER OUTDIR [SIM]
#   SIM: the re-simulated constraint (ns) of an earlier run on the same cell and corner; the tables
#   are judged against it without a simulation (the boundary cases, checks/views/resim_edge.tcl)
set here [file dirname [file normalize [info script]]]
lassign $argv lib vcell vcorner vout vsim
file mkdir $vout
set subj "cell/$vcell $vcorner"
# LIB: a library, or one cell's group as char.tcl writes it (build/char/<corner>/<cell>.lib);
# the group's text by char/libread.tcl
source [file join [file dirname [file normalize [info script]]] libread.tcl]
set f [open $lib]; set text [read $f]; close $f
if {[catch {libr_cell_text $text $vcell $lib} body]} { puts "FAIL resim_seq $subj: cell not in $lib"; exit 0 }
# numbers of a quoted list
proc nums {s} { return [regexp -all -inline {[-0-9.eE+]+} $s] }
if {![regexp {timing_type : (setup_\w+) ;(.*?)\n      \}} $body -> ttype tg]} { puts "FAIL resim_seq $subj: no setup group"; exit 0 }
set tabs {}
foreach e {rise fall} {
    if {![regexp "${e}_constraint \\(\"\\w+\"\\) \\x7b\\s*index_1 \\((\[^)\]*)\\) ;\\s*index_2 \\((\[^)\]*)\\) ;\\s*values \\((.*?)\\) ;" $tg -> i1 i2 vals]} {
        puts "FAIL resim_seq $subj: no ${e}_constraint in $ttype"; exit 0
    }
    dict set tabs $e [list [nums $i1] [nums $i2] [lmap r [regexp -all -inline {"[^"]*"} $vals] {nums $r}]]
}
# bilinear interpolation of a table at (a, b)
proc interp {tab a b} {
    lassign $tab i1 i2 rows
    set x [expr {min(max([lsearch -bisect -real $i1 $a], 0), [llength $i1] - 2)}]
    set y [expr {min(max([lsearch -bisect -real $i2 $b], 0), [llength $i2] - 2)}]
    set u [expr {($a - [lindex $i1 $x]) / ([lindex $i1 $x+1] - [lindex $i1 $x])}]
    set v [expr {($b - [lindex $i2 $y]) / ([lindex $i2 $y+1] - [lindex $i2 $y])}]
    return [expr {(1 - $u) * (1 - $v) * [lindex $rows $x $y] + (1 - $u) * $v * [lindex $rows $x $y+1] \
                  + $u * (1 - $v) * [lindex $rows $x+1 $y] + $u * $v * [lindex $rows $x+1 $y+1]}]
}
# the edge with the larger setup at the table's middle
set e [expr {abs([lindex [dict get $tabs rise] 2 1 1]) >= abs([lindex [dict get $tabs fall] 2 1 1]) ? "rise" : "fall"}]
lassign [dict get $tabs $e] i1 i2
set cs [expr {([lindex $i1 1] + [lindex $i1 2]) / 2.0}]
set ds [expr {([lindex $i2 1] + [lindex $i2 2]) / 2.0}]
set tab [interp [dict get $tabs $e] $cs $ds]
if {$vsim ne ""} {
    set sim $vsim
} else {
    # the characteriser's procs and session (one ngspice process)
    set ::seqchar_procs_only 1
    set argv [list $vcell $vcorner [file join $vout $vcell.$vcorner.resim]]
    if {[catch {source [file join $here seqchar.tcl]} err]} { puts "FAIL resim_seq $subj: bench error: $err"; exit 0 }
    if {[catch {con_value setup $e $cs $ds $tab 0.02} sim]} { ses_close $sp; puts "FAIL resim_seq $subj: bench error: $sim"; exit 0 }
    ses_close $sp
}
set err [expr {abs($sim - $tab) / max(abs($sim), 1e-9)}]
set txt [format "%s %s_constraint at clock slew %g ns, data slew %g ns: sim %.4f ns%s, table %.4f ns (%.1f %%)" $ttype $e $cs $ds $sim [expr {$vsim ne "" ? " (given)" : ""}] $tab [expr {$err * 100}]]
puts [expr {$err <= 0.10 ? "PASS resim_seq $subj: $txt, within 10 %" : "FAIL resim_seq $subj: $txt, over 10 %"}]
