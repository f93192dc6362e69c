# The figures reports/gcd.md compares between platforms, the same script on both: OpenSTA on the
# routed gcd (ORFS 6_final.v and 6_final.spef) with one Liberty, propagated clocks, the same SDC
# (flow/designs/gcd.sdc) and the same switching activity. Prints OCTIM lines:
#   period_ns, worst_slack_ns, fmax_mhz = 1000 / (period - worst setup slack), skew_ns (spread of the
#   clock's latest rising arrival over the register clock pins), power_total_w, power_clock_w (the
#   "Clock" group of report_power: the clock-network cells), clock_sinks, unannotated_loaded.
# env: LIB (Liberty file), RESULTS (ORFS results folder), SDC
read_liberty $::env(LIB)
read_verilog $::env(RESULTS)/6_final.v
link_design gcd
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef
# the same activity on both platforms: every data input toggles in 10 % of the clock cycles
set_power_activity -input -activity 0.1
proc ns {s} { return [format %.4f [expr {$s * 1e9}]] }
set clk [get_clocks core_clock]
set period [get_property $clk period]
set ws [ns [sta::worst_slack_cmd max]]
puts "OCTIM period_ns $period"
puts "OCTIM worst_slack_ns $ws"
puts "OCTIM fmax_mhz [format %.1f [expr {1000.0 / ($period - $ws)}]]"
# skew over the register clock pins (rising edge, latest arrival)
set arr [lmap p [all_registers -clock_pins] {get_property $p arrival_max_rise}]
puts "OCTIM clock_sinks [llength $arr]"
puts "OCTIM skew_ns [format %.4f [expr {[tcl::mathfunc::max {*}$arr] - [tcl::mathfunc::min {*}$arr]}]]"
puts "OCTIM insertion_ns [format %.4f [tcl::mathfunc::max {*}$arr]]"
# power groups from report_power's table (Internal Switching Leakage Total, watts)
sta::with_output_to_variable pw { report_power }
puts $pw
foreach line [split $pw \n] {
    if {[regexp {^(Clock|Total|Sequential|Combinational)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> g i s l t]} {
        puts "OCTIM power_[string tolower $g]_w $t"
    }
}
sta::with_output_to_variable r { report_parasitic_annotation }
puts $r
report_checks -path_delay max -format end -group_path_count 3
