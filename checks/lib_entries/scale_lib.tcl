# Damage for the mutants of the Liberty-entry checks: a copy of a Liberty file (a library or one
# cell's group) with one entry type of every cell (or of one cell) multiplied by a factor:
#   power: the values of every rise_power/fall_power table; cap: every input pin's capacitance,
#   rise_capacitance, fall_capacitance; leakage: every leakage_power value and cell_leakage_power.
# Prints the number of numbers changed (0: nothing to damage, the mutant is void).
# usage: tclsh checks/lib_entries/scale_lib.tcl IN OUT power|cap|leakage FACTOR ?CELL?
lassign $argv in out kind k cell
set h [open $in]; set t [read $h]; close $h
# the span of the text to damage: one cell's group (brace-matched) or the whole file
set s 0; set e [expr {[string length $t] - 1}]
if {$cell ne ""} {
    if {![regexp -indices "cell \\(\"$cell\"\\) \\\{" $t m]} { puts stderr "scale_lib: no cell $cell in $in"; exit 1 }
    set s [lindex $m 0]; set depth 0
    for {set e [lindex $m 1]} {$e < [string length $t]} {incr e} {
        set ch [string index $t $e]
        if {$ch eq "\{"} { incr depth } elseif {$ch eq "\}"} { incr depth -1; if {$depth == 0} break }
    }
}
set body [string range $t $s $e]
set n 0
# the numbers of a text times k
proc scaled {txt} {
    global k n
    set r ""; set pos 0
    foreach m [regexp -all -indices -inline -- {-?[0-9]+\.[0-9]+(?:[eE][-+]?[0-9]+)?} $txt] {
        lassign $m a b
        append r [string range $txt $pos [expr {$a - 1}]] [format %.6f [expr {[string range $txt $a $b] * $k}]]
        set pos [expr {$b + 1}]; incr n
    }
    return [append r [string range $txt $pos end]]
}
switch $kind {
    power   { set re {(?:rise|fall)_power \([^)]*\) \{[^\}]*?values \(([^)]*)\)} }
    cap     { set re {\m(?:rise_|fall_)?capacitance : ([-0-9.eE+]+) ;} }
    leakage { set re {(?:cell_leakage_power : ([-0-9.eE+]+) ;)|(?:leakage_power \(\) \{\s*value : ([-0-9.eE+]+) ;)} }
    default { puts stderr "scale_lib: unknown kind $kind (power, cap, leakage)"; exit 1 }
}
# replace the captured number lists of every match, from the end so the indices stay valid
set stride [expr {1 + [lindex [regexp -about $re] 0]}]
set ms [regexp -all -indices -inline $re $body]
for {set i [expr {[llength $ms] - $stride}]} {$i >= 0} {incr i -$stride} {
    foreach sub [lreverse [lrange $ms [expr {$i + 1}] [expr {$i + $stride - 1}]]] {
        lassign $sub a b
        if {$a < 0} continue
        set body [string replace $body $a $b [scaled [string range $body $a $b]]]
    }
}
set h [open $out w]; puts -nonewline $h [string replace $t $s $e $body]; close $h
puts $n
