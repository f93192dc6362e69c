# Sign-off timing of a routed block with OpenSTA: our Liberty of one corner, the routed netlist,
# the SPEF that OpenROAD extracted from the routed wires, propagated clocks. Prints OCTIM lines
# (worst slacks in ns, clock skew over the sinks, unconstrained endpoint count) that the
# Makefile's result rule reads.  env: DESIGN, SDC, OUT (block folder), LIB (Liberty file)
# A clock without a source pin (a virtual clock: a combinational block timed at its ports) has no
# network to propagate and no skew; it is reported as such (tests/cases/sta_virtual).
set out $::env(OUT); set d $::env(DESIGN)
read_liberty $::env(LIB)
read_verilog $out/$d.v
link_design $d
read_sdc $::env(SDC)
# the clocks with a source pin; a virtual clock has no network
proc real_clocks {} {
    return [lmap c [all_clocks] {expr {[llength [get_property $c sources]] ? $c : [continue]}}]
}
set real [real_clocks]
if {[llength $real]} { set_propagated_clock $real }
read_spef $out/$d.spef
report_parasitic_annotation
# unannotated drivers that drive something: a driver without loads (a tie cell's unused output, a
# CTS dummy load's output) has no wire to annotate
proc unannotated_loaded {} {
    sta::with_output_to_variable r { report_parasitic_annotation -report_unannotated }
    set n 0
    foreach line [split $r \n] {
        if {![regexp {^\s+(\S+)$} $line -> name]} { continue }
        set p [get_pins -quiet $name]
        set net [expr {$p ne "" ? [$p net] : "NULL"}]
        if {$p eq ""} { set net [get_nets -quiet $name] }
        if {$net ne "NULL" && $net ne "" && [llength [get_pins -quiet -of_objects $net -filter "direction==input"]] + [llength [get_ports -quiet -of_objects $net -filter "direction==output"]]} {
            puts "OCTIM unannotated_driver $name"; incr n
        }
    }
    return $n
}
puts "OCTIM unannotated_loaded [unannotated_loaded]"
# slack in ns (OpenSTA works in seconds internally)
proc ns {s} { return [format %.3f [expr {$s * 1e9}]] }
# a block without registers (clktree, clkgrid): its clock sinks are the pins matched by SINKS (env,
# a pin pattern) or else the output ports. Skew per clock = the spread of the latest arrival of the clock's rising
# source edge over the sinks it reaches (ns); the figure is the largest over the clocks.
# One path search per clock, from its source port (the selects are timed against clk0 too, but
# are not clock; and OpenSTA 3.1.0 finds nothing for a second -through search once a first has
# run): enumerate the clock's paths to every output and keep each sink's arrival on them.
proc arrivals {c sinks} {
    set want {}
    foreach s $sinks { dict set want [get_full_name $s] 1 }
    set arr {}
    foreach pe [find_timing_paths -rise_from [get_property [get_clocks $c] sources] -to [all_outputs] -path_delay max \
                    -group_path_count 100000 -endpoint_path_count 100000 -unique_paths_to_endpoint] {
        foreach pt [get_property $pe points] {
            set n [get_full_name [get_property $pt pin]]
            if {[dict exists $want $n]} {
                set a [get_property $pt arrival]
                if {![dict exists $arr $n] || $a > [dict get $arr $n]} { dict set arr $n $a }
            }
        }
    }
    return [dict values $arr]
}
# a block with registers: its sinks are the registers' clock pins and a sink's arrival is the
# latest rising clock arrival at the pin (OpenSTA's pin property)
proc reg_arrivals {sinks} {
    return [lmap p $sinks {get_property $p arrival_max_rise}]
}
set regs [all_registers -clock_pins]
if {[info exists ::env(SINKS)] && $::env(SINKS) ne ""} {
    set sinks [get_pins $::env(SINKS)]
} elseif {[llength $regs]} {
    set sinks $regs
} else { set sinks [all_outputs] }
puts "OCTIM sinks [llength $sinks]"
set skew 0.0
foreach k [all_clocks] {
    set c [get_name $k]
    if {![llength [get_property $k sources]]} {
        puts "OCTIM skew $c 0.000 virtual clock: no source pin, no clock network"
        continue
    }
    set arr [expr {[llength $regs] && !([info exists ::env(SINKS)] && $::env(SINKS) ne "") ? [reg_arrivals $sinks] : [arrivals $c $sinks]}]
    if {[llength $arr] > 1} {
        set s [expr {[tcl::mathfunc::max {*}$arr] - [tcl::mathfunc::min {*}$arr]}]
        puts "OCTIM skew $c [format %.3f $s] over [llength $arr] sinks (latest [format %.3f [tcl::mathfunc::max {*}$arr]] ns)"
        set skew [expr {max($skew, $s)}]
    }
}
puts "OCTIM clock_skew [format %.3f $skew]"
puts "OCTIM worst_slack_max [ns [sta::worst_slack_cmd max]]"
puts "OCTIM worst_slack_min [ns [sta::worst_slack_cmd min]]"
set n 0
sta::with_output_to_variable u { check_setup -verbose -unconstrained_endpoints }
foreach line [split $u \n] {
    if {[regexp {^\s+\S} $line]} { incr n }
}
puts "OCTIM unconstrained $n"
puts $u
report_checks -path_delay max -group_path_count 1 -format end
report_checks -path_delay max -fields {slew cap} -digits 3
