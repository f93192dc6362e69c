# Liberty text of one characterised cell (used by char/char.tcl) and the library header/footer
# (used by char/mklib.tcl). Values are printed with fixed precision so two runs give equal files.

# "v1, v2, ..." of a list
proc lib_list {l} { return [join [lmap v $l {format %.6g $v}] ", "] }

# a 2-D table group: index_1 slews, index_2 loads, values[slew][load] from a dict
proc lib_table {name tmpl slews loads get} {
    set s "        $name (\"$tmpl\") {\n"
    append s "          index_1 (\"[lib_list $slews]\") ;\n          index_2 (\"[lib_list $loads]\") ;\n"
    set rows {}
    foreach sl $slews {
        lappend rows "\"[join [lmap l $loads {format %.5f [{*}$get $sl $l]}] {, }]\""
    }
    append s "          values ([join $rows ", \\\n                  "]) ;\n        }\n"
    return $s
}

# cell area from a built layout's FIXED_BBOX (lambda 0.01 um in the .mag)
proc lib_area {mag} {
    set f [open $mag]; set m [read $f]; close $f
    if {![regexp {FIXED_BBOX 0 0 (\d+) (\d+)} $m]} { error "libwriter: no FIXED_BBOX in $mag" }
    regexp {FIXED_BBOX 0 0 (\d+) (\d+)} $m -> w h
    return [format %.4f [expr {$w * 0.005 * $h * 0.005}]]
}

# the "when" string of input state m
proc lib_when {ins m} {
    set t {}; set i 0
    foreach p $ins { lappend t [expr {(($m >> $i) & 1) ? $p : "!$p"}]; incr i }
    return [join $t &]
}

# max over the senses (all of them, or the one given) of one figure (0 delay, 1 transition,
# 2 energy) of an output edge
proc lib_fig {res pin edge idx senses sl l} {
    set v -1e9
    if {$senses eq ""} { set senses [dict keys [dict get $res $pin]] }
    foreach sense $senses {
        set v [expr {max($v, [lindex [dict get $res $pin $sense $edge [list $sl $l]] $idx])}]
    }
    return $v
}

# the Liberty cell group; one timing group per related pin and sense (a non-unate pin such as a
# mux select gets a positive_unate and a negative_unate group, as in the kit), one internal_power
# group per related pin (worst over the senses)
proc lib_cell {cell spec res caps leak slews loads area} {
    set ins [dict get $spec inputs]
    set outs [dict get $spec outputs]
    set kind [dict get $spec kind]
    set s "  cell (\"$cell\") {\n    area : [format %.4f $area] ;\n"
    if {$kind eq "tap"} { append s "    is_tap_cell : true ;\n" }
    if {$kind eq "fill"} { append s "    is_filler_cell : true ;\n" }
    if {$kind eq "clkbuf" || $kind eq "clkinv"} { append s "    is_clock_cell : true ;\n" }
    set n [llength $leak]
    if {$n} {
        append s "    cell_leakage_power : [format %.6f [expr {[::tcl::mathop::+ {*}$leak] / double($n)}]] ;\n"
        if {[llength $ins]} {
            for {set m 0} {$m < $n} {incr m} {
                append s "    leakage_power () {\n      value : [format %.6f [lindex $leak $m]] ;\n      when : \"[lib_when $ins $m]\" ;\n    }\n"
            }
        }
    }
    set pg {VPWR primary_power VGND primary_ground VPB nwell VNB pwell}
    if {$kind eq "tap"} { set pg {VPWR primary_power VGND primary_ground} }
    foreach {p type} $pg {
        append s "    pg_pin (\"$p\") {\n      pg_type : $type ;\n      voltage_name : \"$p\" ;\n"
        if {$type in {nwell pwell}} { append s "      physical_connection : device_layer ;\n" }
        append s "    }\n"
    }
    foreach p $ins {
        set r [expr {[::tcl::mathop::+ {*}[dict get $caps $p r]] / [llength [dict get $caps $p r]]}]
        set f [expr {[::tcl::mathop::+ {*}[dict get $caps $p f]] / [llength [dict get $caps $p f]]}]
        append s "    pin (\"$p\") {\n      direction : input ;\n"
        append s "      capacitance : [format %.6f [expr {($r + $f) / 2}]] ;\n"
        append s "      max_transition : [lindex $slews end] ;\n"
        append s "      rise_capacitance : [format %.6f $r] ;\n      fall_capacitance : [format %.6f $f] ;\n"
        if {$kind eq "clkbuf" || $kind eq "clkinv"} { append s "      clock : true ;\n" }
        append s "      related_power_pin : \"VPWR\" ;\n      related_ground_pin : \"VGND\" ;\n    }\n"
    }
    set dt "del_[llength $slews]x[llength $loads]"; set pt "pwr_[llength $slews]x[llength $loads]"
    foreach o $outs {
        append s "    pin (\"$o\") {\n      direction : output ;\n      function : \"[dict get $spec lib_function]\" ;\n"
        append s "      related_power_pin : \"VPWR\" ;\n      related_ground_pin : \"VGND\" ;\n"
        if {[llength $ins]} { append s "      max_capacitance : [format %.6f [lindex $loads end]] ;\n" }
        foreach p $ins {
            foreach sense [lsort [dict keys [dict get $res $p]]] {
                append s "      timing () {\n        related_pin : \"$p\" ;\n        timing_sense : ${sense}_unate ;\n        timing_type : combinational ;\n"
                foreach {grp edge idx} {cell_rise rise 0 rise_transition rise 1 cell_fall fall 0 fall_transition fall 1} {
                    append s [lib_table $grp $dt $slews $loads [list lib_fig $res $p $edge $idx $sense]]
                }
                append s "      }\n"
            }
            append s "      internal_power () {\n        related_pin : \"$p\" ;\n"
            foreach {grp edge} {rise_power rise fall_power fall} {
                append s [lib_table $grp $pt $slews $loads [list lib_fig $res $p $edge 2 {}]]
            }
            append s "      }\n"
        }
        append s "    }\n"
    }
    append s "  }\n"
    return $s
}
