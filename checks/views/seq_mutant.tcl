# Mutant of the sequential re-simulation check: a copy of LIB with CELL's setup tables moved (every
# value x 0.5 - 50 ps) must fail char/verify_seq.tcl. One result line.
# usage: tclsh checks/views/seq_mutant.tcl LIB CELL CORNER OUTDIR
set root [file normalize [file join [file dirname [info script]] .. ..]]
lassign $argv lib cell corner out
file mkdir $out
set f [open $lib]; set t "\n[read $f]"; close $f
set a [string first "\n  cell (\"$cell\")" $t]
set b [string first "\n  \}\n" $t $a]
if {$a < 0 || $b < 0} { puts "FAIL mutant_seq_setup $cell: cell not in $lib"; exit 0 }
set body [string range $t $a $b]
# the setup timing groups: every number inside their values (...)
set n 0
set out_body ""
set i 0
foreach {all} [regexp -all -inline -indices {timing_type : setup_\w+ ;.*?\n      \}} $body] {
    lassign $all s e
    append out_body [string range $body $i [expr {$s - 1}]]
    set g [string range $body $s $e]
    set g2 ""
    set j 0
    foreach v [regexp -all -inline -indices {values \([^;]*\) ;} $g] {
        lassign $v vs ve
        append g2 [string range $g $j [expr {$vs - 1}]]
        set vals [string range $g $vs $ve]
        append g2 [regsub -all {\-?[0-9]+\.[0-9]+} $vals {[format %.5f [expr {& * 0.5 - 0.05}]]}]
        set j [expr {$ve + 1}]; incr n
    }
    append g2 [string range $g $j end]
    append out_body [subst -nobackslashes -novariables $g2]
    set i [expr {$e + 1}]
}
append out_body [string range $body $i end]
if {$n == 0} { puts "FAIL mutant_seq_setup $cell: no setup table in $lib"; exit 0 }
set m [file join $out mutant.lib]
set f [open $m w]; puts -nonewline $f [string range $t 0 [expr {$a - 1}]]$out_body[string range $t [expr {$b + 1}] end]; close $f
set r [exec tclsh [file join $root char verify_seq.tcl] $m $cell $corner $out]
if {[string match "FAIL resim_seq*over 10 %*" $r]} {
    puts "PASS mutant_seq_setup $cell: setup tables moved (x 0.5 - 50 ps) caught ([string range $r 0 160])"
} else {
    puts "FAIL mutant_seq_setup $cell: not caught ($r)"
}
