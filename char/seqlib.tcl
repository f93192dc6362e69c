# Liberty text of one sequential cell from the figures of char/seqchar.tcl (a dict: arcs, pinpow,
# leak, cons, mpw, ...): ff / latch groups, or the clock-gate attributes and statetable for an icg.
# Table templates (named here) are declared by char/mklib.tcl from char/tables.tcl.

# the constraint-table slews (3 x 3 setup/hold/recovery/removal, 3 min pulse widths): the first,
# middle and last characterisation slew
proc seq_cslews {slews} { return [list [lindex $slews 0] [lindex $slews [expr {[llength $slews] / 2}]] [lindex $slews end]] }
# the templates of the sequential tables (the library header, char/mklib.tcl)
proc seq_templates {slews} {
    set c [sl_list [seq_cslews $slews]]
    return "  lu_table_template (\"seq_con_3x3\") {
    variable_1 : related_pin_transition ;
    variable_2 : constrained_pin_transition ;
    index_1 (\"$c\") ;
    index_2 (\"$c\") ;
  }
  lu_table_template (\"seq_con_3\") {
    variable_1 : related_pin_transition ;
    index_1 (\"$c\") ;
  }
  power_lut_template (\"seq_pwr_in\") {
    variable_1 : input_transition_time ;
    index_1 (\"$c\") ;
  }"
}
# "v1, v2, ..." of a list
proc sl_list {l} { return [join [lmap v $l {format %.6g $v}] ", "] }
# a 1-D or 2-D table: rows over i1, columns over i2 ({} for 1-D); get: command taking (a [b])
proc sl_table {ind name tmpl i1 i2 get} {
    set s "$ind$name (\"$tmpl\") {\n$ind  index_1 (\"[sl_list $i1]\") ;\n"
    if {[llength $i2]} {
        append s "$ind  index_2 (\"[sl_list $i2]\") ;\n"
        set rows [lmap a $i1 {string cat \" [join [lmap b $i2 {format %.5f [{*}$get $a $b]}] ", "] \"}]
    } else {
        set rows [list "\"[join [lmap a $i1 {format %.5f [{*}$get $a]}] ", "]\""]
    }
    append s "$ind  values ([join $rows ", \\\n$ind          "]) ;\n$ind}\n"
    return $s
}
# figure idx (0 delay, 1 transition, 2 energy) of arc/edge at (slew, load); energy less the
# static energy of the related pin's edge at that slew (counted by the pin's own internal power)
proc sl_arc {fig arc edge idx pin pedge s l} {
    set v [lindex [dict get $fig arcs $arc $edge [list $s $l]] $idx]
    if {$idx == 2} { set v [expr {$v - [sl_pinpow_at $fig $pin $pedge $s]}] }
    return $v
}
# pin power figure: k 0 energy, 1 charge-cap; edge rise/fall
proc sl_pinpow {fig pin edge k s} {
    return [lindex [dict get $fig pinpow $s $pin] [expr {($edge eq "rise" ? 0 : 2) + $k}]]
}
# pin energy at any slew: linear between the constraint slews it was measured at (clamped)
proc sl_pinpow_at {fig pin edge s} {
    set x [dict get $fig cslews]
    set k [expr {min(max([lsearch -bisect -real $x $s], 0), [llength $x] - 2)}]
    set a [lindex $x $k]; set b [lindex $x $k+1]
    set u [expr {min(max(($s - $a) / ($b - $a), 0.0), 1.0)}]
    return [expr {(1 - $u) * [sl_pinpow $fig $pin $edge 0 $a] + $u * [sl_pinpow $fig $pin $edge 0 $b]}]
}
proc sl_con {fig kind e cs ds} { return [dict get $fig cons $kind $e [list $cs $ds]] }
proc sl_mpw {fig kind cs} { return [dict get $fig mpw $kind $cs] }
# the when string of a leakage state key (inputs then output)
proc sl_when {ins o key} {
    set t {}
    foreach p [concat $ins [list $o]] v $key { lappend t [expr {$v ? $p : "!$p"}] }
    return [join $t &]
}
# mean of a list
proc sl_mean {l} { return [expr {[::tcl::mathop::+ {*}$l] / double([llength $l])}] }

# the cell group
proc seq_lib_cell {fig} {
    set cell [dict get $fig cell]; set spec [dict get $fig spec]
    set seq [seq_of $spec]; set type [dict get $seq type]; set lib [dict get $spec liberty]
    set ins [dict get $spec inputs]; set o [lindex [dict get $spec outputs] 0]
    set C [dict get $seq clock]; set D [dict get $seq data]
    set R [expr {[dict exists $seq clear] ? [dict get $seq clear] : ""}]
    set slews [dict get $fig slews]; set loads [dict get $fig loads]; set cs [dict get $fig cslews]
    # the edges: capture (constraints) and launch (clock->output), pulse kinds -> rise/fall constraint
    switch $type {
        ff {
            set act [dict get $seq edge]
            set cap $act
            set pulses [expr {$act eq "rise" ? {active rise inactive fall} : {active fall inactive rise}}]
        }
        latch {
            set lv [dict get $seq level]
            set cap [expr {$lv ? "fall" : "rise"}]
            set pulses [list active [expr {$lv ? "rise" : "fall"}]]
        }
        icg { set cap rise; set pulses {active fall} }
    }
    set capname [expr {$cap eq "rise" ? "rising" : "falling"}]
    set s "  cell (\"$cell\") {\n    area : [format %.4f [dict get $fig area]] ;\n"
    set lk [dict get $fig leak]
    append s "    cell_leakage_power : [format %.6f [sl_mean [dict values $lk]]] ;\n"
    dict for {k v} $lk { append s "    leakage_power () {\n      value : [format %.6f $v] ;\n      when : \"[sl_when $ins $o $k]\" ;\n    }\n" }
    # the logic, from the spec's liberty terms
    if {$type eq "icg"} {
        append s "    clock_gating_integrated_cell : \"[dict get $lib icg]\" ;\n"
        append s "    statetable (\"$C $D\", \"IQ\") {\n      table : \"L L : - : L, L H : - : H, H - : - : N\" ;\n    }\n"
    } elseif {$type eq "ff"} {
        lassign [dict get $lib ff] q qn
        append s "    ff (\"$q\", \"$qn\") {\n      next_state : \"[dict get $lib next_state]\" ;\n      clocked_on : \"[dict get $lib clocked_on]\" ;\n"
        if {[dict exists $lib clear]} { append s "      clear : \"[dict get $lib clear]\" ;\n" }
        append s "    }\n"
    } else {
        lassign [dict get $lib latch] q qn
        append s "    latch (\"$q\", \"$qn\") {\n      data_in : \"[dict get $lib data_in]\" ;\n      enable : \"[dict get $lib enable]\" ;\n    }\n"
    }
    foreach {p t} {VPWR primary_power VGND primary_ground VPB nwell VNB pwell} {
        append s "    pg_pin (\"$p\") {\n      pg_type : $t ;\n      voltage_name : \"$p\" ;\n"
        if {$t in {nwell pwell}} { append s "      physical_connection : device_layer ;\n" }
        append s "    }\n"
    }
    foreach p $ins {
        set cr [sl_mean [lmap x $cs {sl_pinpow $fig $p rise 1 $x}]]
        set cf [sl_mean [lmap x $cs {sl_pinpow $fig $p fall 1 $x}]]
        append s "    pin (\"$p\") {\n      direction : input ;\n"
        append s "      capacitance : [format %.6f [expr {($cr + $cf) / 2}]] ;\n      rise_capacitance : [format %.6f $cr] ;\n      fall_capacitance : [format %.6f $cf] ;\n"
        if {$p eq $C} {
            append s "      clock : true ;\n"
            if {$type eq "icg"} { append s "      clock_gate_clock_pin : true ;\n" }
        }
        if {$p eq $D && $type eq "icg"} { append s "      clock_gate_enable_pin : true ;\n" }
        append s "      related_power_pin : \"VPWR\" ;\n      related_ground_pin : \"VGND\" ;\n"
        append s "      internal_power () {\n"
        foreach {g e} {rise_power rise fall_power fall} { append s [sl_table "        " $g seq_pwr_in $cs {} [list sl_pinpow $fig $p $e 0]] }
        append s "      }\n"
        if {$p eq $D} {
            foreach kind {setup hold} {
                append s "      timing () {\n        related_pin : \"$C\" ;\n        timing_type : ${kind}_$capname ;\n"
                foreach {g e} {rise_constraint rise fall_constraint fall} { append s [sl_table "        " $g seq_con_3x3 $cs $cs [list sl_con $fig $kind $e]] }
                append s "      }\n"
            }
        }
        if {$p eq $C} {
            append s "      timing () {\n        related_pin : \"$C\" ;\n        timing_type : min_pulse_width ;\n"
            foreach {k e} $pulses { append s [sl_table "        " ${e}_constraint seq_con_3 $cs {} [list sl_mpw $fig $k]] }
            append s "      }\n"
        }
        if {$p eq $R} {
            foreach kind {recovery removal} {
                append s "      timing () {\n        related_pin : \"$C\" ;\n        timing_type : ${kind}_$capname ;\n"
                append s [sl_table "        " rise_constraint seq_con_3x3 $cs $cs [list sl_con $fig $kind rise]]
                append s "      }\n"
            }
            append s "      timing () {\n        related_pin : \"$R\" ;\n        timing_type : min_pulse_width ;\n"
            append s [sl_table "        " fall_constraint seq_con_3 $cs {} [list sl_mpw $fig clear]]
            append s "      }\n"
        }
        append s "    }\n"
    }
    if {$type eq "icg"} { append s "    pin (\"IQ\") {\n      direction : internal ;\n      internal_node : \"IQ\" ;\n    }\n" }
    append s "    pin (\"$o\") {\n      direction : output ;\n"
    set fn [lindex [dict get $lib out] 1]
    switch $type {
        icg { append s "      clock_gate_out_pin : true ;\n      state_function : \"$fn\" ;\n" }
        default { append s "      function : \"$fn\" ;\n" }
    }
    append s "      related_power_pin : \"VPWR\" ;\n      related_ground_pin : \"VGND\" ;\n      max_capacitance : [format %.6f [lindex $loads end]] ;\n"
    # arcs: {arc-name related-pin timing_type sense edges} with the related pin's edge per output edge
    switch $type {
        ff {
            set arcs [list [list clk $C [expr {$act eq "rise" ? "rising_edge" : "falling_edge"}] "" [list rise $act fall $act]]]
            if {$R ne ""} { lappend arcs [list clear $R clear positive_unate {fall fall}] }
        }
        latch {
            set open [expr {$lv ? "rise" : "fall"}]
            set arcs [list [list gate $C [expr {$lv ? "rising_edge" : "falling_edge"}] "" [list rise $open fall $open]] \
                          [list data $D combinational positive_unate {rise rise fall fall}]]
        }
        icg { set arcs [list [list clk $C combinational positive_unate {rise rise fall fall}]] }
    }
    foreach a $arcs {
        lassign $a arc pin tt sense edges
        append s "      timing () {\n        related_pin : \"$pin\" ;\n"
        if {$sense ne ""} { append s "        timing_sense : $sense ;\n" }
        append s "        timing_type : $tt ;\n"
        foreach {oe pe} $edges {
            append s [sl_table "        " cell_$oe del_7x7 $slews $loads [list sl_arc $fig $arc $oe 0 $pin $pe]]
            append s [sl_table "        " ${oe}_transition del_7x7 $slews $loads [list sl_arc $fig $arc $oe 1 $pin $pe]]
        }
        append s "      }\n      internal_power () {\n        related_pin : \"$pin\" ;\n"
        foreach {oe pe} $edges { append s [sl_table "        " ${oe}_power pwr_7x7 $slews $loads [list sl_arc $fig $arc $oe 2 $pin $pe]] }
        append s "      }\n"
    }
    append s "    }\n  }\n"
    return $s
}
