# Liberty cell group of a sequential cell (spec kind seq), sourced by char/char.tcl with cell,
# corner, out, spec, root set. Writes the logic only: area, power pins, the ff/latch group (or
# the clock gate's statetable), pin directions and clock flags, the output function. It measures
# nothing: no timing, power or capacitance figure is written (the sequential characteriser with
# clock->Q, setup/hold, recovery/removal and clock power replaces this file).
source [file join $root char libwriter.tcl]

# the Liberty text of the cell's logic
proc seq_cell {cell spec} {
    set lib [dict get $spec liberty]
    set ins [dict get $spec inputs]
    set clk [dict get $spec clock]
    set s "  cell (\"$cell\") {\n    area : [lib_area $cell] ;\n"
    set icg [dict exists $lib icg]
    if {$icg} { append s "    clock_gating_integrated_cell : \"[dict get $lib icg]\" ;\n" }
    foreach {p type} {VPWR primary_power VGND primary_ground VPB nwell VNB pwell} {
        append s "    pg_pin (\"$p\") {\n      pg_type : $type ;\n      voltage_name : \"$p\" ;\n"
        if {$type in {nwell pwell}} { append s "      physical_connection : device_layer ;\n" }
        append s "    }\n"
    }
    if {$icg} {
        # the enable latch as a statetable on an internal node (latch transparent while CLK is low)
        set d [dict get $lib data_in]
        append s "    statetable (\"$clk $d\", \"IQ\") {\n      table : \"L L : - : L, L H : - : H, H - : - : N\" ;\n    }\n"
    } elseif {[dict exists $lib ff]} {
        lassign [dict get $lib ff] q qn
        append s "    ff (\"$q\", \"$qn\") {\n      next_state : \"[dict get $lib next_state]\" ;\n      clocked_on : \"[dict get $lib clocked_on]\" ;\n"
        if {[dict exists $lib clear]} { append s "      clear : \"[dict get $lib clear]\" ;\n" }
        append s "    }\n"
    } else {
        lassign [dict get $lib latch] q qn
        append s "    latch (\"$q\", \"$qn\") {\n      data_in : \"[dict get $lib data_in]\" ;\n      enable : \"[dict get $lib enable]\" ;\n    }\n"
    }
    foreach p $ins {
        append s "    pin (\"$p\") {\n      direction : input ;\n"
        if {$p eq $clk} { append s "      clock : true ;\n" }
        if {$icg && $p eq $clk} { append s "      clock_gate_clock_pin : true ;\n" }
        if {$icg && $p ne $clk} { append s "      clock_gate_enable_pin : true ;\n" }
        append s "      related_power_pin : \"VPWR\" ;\n      related_ground_pin : \"VGND\" ;\n    }\n"
    }
    if {$icg} { append s "    pin (\"IQ\") {\n      direction : internal ;\n      internal_node : \"IQ\" ;\n    }\n" }
    lassign [dict get $lib out] o fn
    append s "    pin (\"$o\") {\n      direction : output ;\n"
    if {$icg} {
        append s "      clock_gate_out_pin : true ;\n      state_function : \"$fn\" ;\n"
    } else {
        append s "      function : \"$fn\" ;\n"
    }
    append s "      related_power_pin : \"VPWR\" ;\n      related_ground_pin : \"VGND\" ;\n    }\n  }\n"
    return $s
}
set f [open $out w]
puts -nonewline $f [seq_cell $cell $spec]
close $f
