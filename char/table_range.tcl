# OpenSTA prints no warning when it extrapolates a Liberty table, so this reads a routed block
# the way flow/sta.tcl does (our Liberty of one corner, netlist, SPEF, propagated clocks) and
# checks the points it looks up against the table ranges: every cell input pin's slew within
# [first, last] slew index (0.01-1.5 ns) and no max_capacitance / max_transition violator
# (pins on a tie cell's constant net are left out and counted).
# (Loads below the first load index, 0.5 fF, cannot occur: every net carries at least one input
# pin of about 1 fF or more.) Prints one OCTIM line per figure and "OCTIM range PASS|FAIL ...".
# env: DESIGN, SDC, OUT (block folder), LIB;  usage: sta -no_init -exit char/table_range.tcl
set out $::env(OUT); set d $::env(DESIGN)
read_liberty $::env(LIB)
read_verilog $out/$d.v
link_design $d
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $out/$d.spef
source [file join [file dirname [file normalize [info script]]] tables.tcl]
set s0 [lindex [char_slews] 0]; set s1 [lindex [char_slews] end]
set lo 1e9; set hi 0; set where_lo ""; set where_hi ""; set n 0
# the library cells whose output is a constant: an output and no input (tie cells)
set constcells {}
foreach lc [get_lib_cells */*] {
    set dirs [lmap lp [get_lib_pins -of_objects $lc] {get_property $lp direction}]
    if {"output" in $dirs && "input" ni $dirs} { lappend constcells [get_name $lc] }
}
set tied 0
foreach pin [get_pins -hierarchical *] {
    if {[get_property $pin direction] ne "input"} continue
    # a pin on a constant net (driven by a tie cell) has no transition to look up
    set const 0
    foreach drv [get_pins -quiet -of_objects [get_nets -of_objects $pin] -filter "direction == output"] {
        if {[get_property [get_cells -of_objects $drv] ref_name] in $constcells} { set const 1 }
    }
    if {$const} { incr tied; continue }
    foreach p {slew_min slew_max} {
        # in the library time unit (ns)
        set v [get_property $pin $p]
        if {$v < $lo} { set lo $v; set where_lo [get_full_name $pin] }
        if {$v > $hi} { set hi $v; set where_hi [get_full_name $pin] }
    }
    incr n
}
sta::with_output_to_variable viol { report_check_types -max_slew -max_capacitance -violators }
set nviol [llength [regexp -all -inline -line {VIOLATED} $viol]]
puts "OCTIM input_pins $n (and $tied on constant nets, not looked up)"
puts [format "OCTIM slew_min %.4f %s" $lo $where_lo]
puts [format "OCTIM slew_max %.4f %s" $hi $where_hi]
puts "OCTIM max_violators $nviol"
puts $viol
set bad {}
if {!$n} { lappend bad "no input pins" }
if {$lo < $s0} { lappend bad [format "slew %.4f ns below the first index %s at %s" $lo $s0 $where_lo] }
if {$hi > $s1} { lappend bad [format "slew %.4f ns above the last index %s at %s" $hi $s1 $where_hi] }
if {$nviol} { lappend bad "$nviol max_transition/max_capacitance violators" }
puts [expr {[llength $bad] ? "OCTIM range FAIL [join $bad {; }]" : \
    [format "OCTIM range PASS %d input pins (%d more on tie nets), slews %.4f-%.4f ns within %s-%s, no max_transition/max_capacitance violator" $n $tied $lo $hi $s0 $s1]}]
