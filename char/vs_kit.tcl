# Validation of the characteriser against an outside reference: our char/char.tcl, unchanged, run
# on kit cells extracted in build/kit the same way as ours, at the kit's own table indices, and
# every table entry compared with the kit's Liberty of the same corner.
# (the kit's indices: char/kit_index.tcl)
# usage: tclsh char/vs_kit.tcl report DIR OUT.md MEASURED_DIR CELL...
#          DIR/<corner>/<cell>.lib against the kit's Liberty of each corner: OUT.md, the summary
#          figures into MEASURED_DIR (char_delay_med, char_delay_worst, char_cap, char_power_med),
#          one result line on stdout (FAIL when a cell-corner gave no figures)
# Compared: cell_rise/cell_fall (delay), rise/fall_transition (transition) per related pin and
# sense; the output pin's internal_power rise/fall tables per related pin (power); the input pins'
# capacitance, rise_capacitance, fall_capacitance (pin cap). The kit splits an output edge's
# internal energy between the arc's table and the related input pin's own internal_power (which
# the tools add on every edge of that pin); we put the whole edge on the arc, so the kit's figure
# compared is the sum of the two (the input pin's entry at the same slew, for the input edge that
# makes the output edge).
# The kit's tables end at its max_capacitance, so every entry lies in the region the targets name.
set here [file dirname [file normalize [info script]]]
source [file join $here corners.tcl]
source [file join $here libread.tcl]
set kitdir [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]

# the kit's Liberty file of a corner
proc kitlib {corner} { return [file join $::kitdir sky130_fd_sc_hd__[dict get $::octim_corners $corner name].lib] }
# median of a list of numbers
proc median {l} {
    set l [lsort -real $l]; set n [llength $l]
    if {!$n} { return "" }
    return [expr {$n % 2 ? [lindex $l [expr {$n / 2}]] : ([lindex $l [expr {$n / 2 - 1}]] + [lindex $l [expr {$n / 2}]]) / 2.0}]
}
# the table kind of a group name
proc kind {grp} {
    if {[string match cell_* $grp]} { return delay }
    if {[string match *_transition $grp]} { return transition }
    return power
}
# the key that pairs our table with the kit's: related pin, sense (timing only), group
proc key {r} { return [list [dict get $r related] [expr {[kind [dict get $r grp]] eq "power" ? "" : [dict get $r sense]}] [dict get $r grp]] }

# relative errors of one cell at one corner: dict kind -> list of |err|, and the worst entry's text
proc compare {ours kit cell} {
    set mine {}
    foreach r [libr_records $ours $cell] {
        if {[dict get $r kind] eq "table"} { dict set mine [key $r] $r } else { dict set mine cap:[dict get $r pin] $r }
    }
    set errs {delay {} transition {} power {} cap {}}
    set worst {}
    set missing {}
    set krecs [libr_records $kit $cell]
    # the kit's input-pin power per pin and input edge, and the senses of each related pin
    set inp {}; set senses {}
    foreach k $krecs {
        if {[dict get $k kind] eq "inpower"} { dict set inp [dict get $k pin] [dict get $k grp] [dict get $k row] }
        if {[dict get $k kind] eq "table" && [dict get $k sense] ne ""} { dict lappend senses [dict get $k related] [dict get $k sense] }
    }
    foreach k $krecs {
        if {[dict get $k kind] eq "inpower"} continue
        if {[dict get $k kind] eq "cap"} {
            if {![dict exists $mine cap:[dict get $k pin]]} { lappend missing "pin [dict get $k pin]"; continue }
            set m [dict get $mine cap:[dict get $k pin]]
            foreach a {capacitance rise_capacitance fall_capacitance} {
                dict lappend errs cap [expr {abs([dict get $m $a] - [dict get $k $a]) / [dict get $k $a]}]
            }
            continue
        }
        if {[dict get $k related] eq "" || [dict get $k pin] eq [dict get $k related]} continue
        if {![dict exists $mine [key $k]]} { lappend missing [key $k]; continue }
        set m [dict get $mine [key $k]]
        set kd [kind [dict get $k grp]]
        set rel [dict get $k related]
        set i 0
        foreach rm [dict get $m rows] rk [dict get $k rows] s [dict get $k i1] {
            # power: the kit's output-arc entry plus its input pin's own entry for the input edge
            # that makes this output edge (by sense; the larger sum for a pin of both senses): the
            # kit counts that part on the input pin, we count the whole edge on the arc
            if {$kd eq "power" && [dict exists $inp $rel]} {
                set oe [string map {_power ""} [dict get $k grp]]
                set add -1e9
                foreach sn [lsort -unique [dict get $senses $rel]] {
                    set ie [expr {$sn eq "positive" ? $oe : ($oe eq "rise" ? "fall" : "rise")}]
                    set add [expr {max($add, [lindex [dict get $inp $rel ${ie}_power] $i])}]
                }
                set rk [lmap v $rk {expr {$v + $add}}]
            }
            incr i
            foreach vm $rm vk $rk l [dict get $k i2] {
                set e [expr {abs($vm - $vk) / max(abs($vk), 1e-9)}]
                dict lappend errs $kd $e
                if {![dict exists $worst $kd] || $e > [lindex [dict get $worst $kd] 0]} {
                    dict set worst $kd [list $e "[dict get $k related] [dict get $k sense] [dict get $k grp] at [format %g $s] ns, [format %g $l] pF: ours [format %.4f $vm], kit [format %.4f $vk]"]
                }
            }
        }
    }
    return [list $errs $worst $missing]
}

set mode [lindex $argv 0]
if {$mode ne "report"} { error "vs_kit.tcl: mode '$mode' (report)" }
lassign $argv - dir out meas
set cells [lrange $argv 4 end]
set corners [dict keys $::octim_corners]
set rows {}
set nofig {}
set sum {delay_med 0 delay_worst 0 cap 0 power_med 0}
set worstall {}
foreach corner $corners {
    foreach cell $cells {
        set ours [file join $dir $corner $cell.lib]
        if {![file exists $ours]} { lappend nofig "$cell $corner"; continue }
        if {[catch {compare $ours [kitlib $corner] $cell} res]} { lappend nofig "$cell $corner ($res)"; continue }
        lassign $res errs worst missing
        if {[llength $missing]} { lappend nofig "$cell $corner (no table for [join $missing {, }])" }
        set row [list $corner [string map {sky130_fd_sc_hd__ ""} $cell]]
        foreach kd {delay transition power cap} {
            set l [dict get $errs $kd]
            if {![llength $l]} { lappend row - -; continue }
            set med [median $l]; set mx [tcl::mathfunc::max {*}$l]
            lappend row [format %.1f [expr {$med * 100}]] [format %.1f [expr {$mx * 100}]]
            if {$kd in {delay transition}} {
                dict set sum delay_med [expr {max([dict get $sum delay_med], $med)}]
                if {$mx > [dict get $sum delay_worst]} { dict set sum delay_worst $mx; set worstall "$cell $corner: [lindex [dict get $worst $kd] 1]" }
            }
            if {$kd eq "cap"} { dict set sum cap [expr {max([dict get $sum cap], $mx)}] }
            if {$kd eq "power"} { dict set sum power_med [expr {max([dict get $sum power_med], $med)}] }
        }
        lappend rows $row
        foreach kd {delay transition power} { if {[dict exists $worst $kd]} { lappend worsts "| $corner | $cell | $kd | [lindex [dict get $worst $kd] 1] |" } }
    }
}
file mkdir $meas
foreach {k id} {delay_med char_delay_med delay_worst char_delay_worst cap char_cap power_med char_power_med} {
    set h [open [file join $meas $id] w]; puts $h [format %.1f [expr {[dict get $sum $k] * 100}]]; close $h
}
set h [open $out w]
puts $h "# Characteriser against the kit's Liberty\n"
puts $h "Generated by \`make check\` (char/char.mk, char/vs_kit.tcl). Our characteriser (char/char.tcl, the same code"
puts $h "path as for our cells) on the kit's cells, extracted in build/kit like ours (char/kit_extract.tcl), at the kit's"
puts $h "own table indices (7 slews x 7 loads up to its max_capacitance), compared entry by entry with"
puts $h "sky130_fd_sc_hd__<corner>.lib. |error| = |ours - kit| / |kit| in %, median and worst per cell and kind:"
puts $h "delay = cell_rise/cell_fall, transition = rise/fall_transition (per related pin and sense), power = the"
puts $h "output's internal_power rise/fall per related pin (both: VPWR energy of the edge less 1/2 C V^2 of the load;"
puts $h "the kit puts part of it on the related input pin's own internal_power, which is added to the kit's entry),"
puts $h "pin cap = capacitance, rise_ and fall_capacitance of every input.\n"
puts $h "| corner | cell | delay med | delay worst | transition med | transition worst | power med | power worst | pin cap med | pin cap worst |"
puts $h "|---|---|---|---|---|---|---|---|---|---|"
foreach r $rows { puts $h "| [join $r { | }] |" }
puts $h "\nSummary (targets in checks/targets.tcl): delay/transition median, worst cell [format %.1f [expr {[dict get $sum delay_med] * 100}]] % (<= 3),"
puts $h "worst entry [format %.1f [expr {[dict get $sum delay_worst] * 100}]] % (<= 8; $worstall), pin capacitance worst"
puts $h "[format %.1f [expr {[dict get $sum cap] * 100}]] % (<= 5), internal power median, worst cell [format %.1f [expr {[dict get $sum power_med] * 100}]] % (<= 10).\n"
puts $h "Causes of the misses, as measured when this comparison was first run (Magic C-only netlists, no wire or"
puts $h "contact resistance): our delays and transitions are shorter than the kit's, by 5-20 % at small loads and by"
puts $h "30-45 % at max_capacitance (clkbuf_16 tt, 1.53 pF: delay 0.80 ns against 1.14 ns, transition 1.02 against"
puts $h "1.51 ns), i.e. the kit's drivers behave as if they had a series resistance ours lack; issue 10 measured the"
puts $h "kit's clkbuf_16 at 50 fF with R+C within 2 % of this Liberty and C-only 14-18 % faster, so the R+C netlists"
puts $h "should close most of it (this report reruns on whatever netlist the build writes). The kit's Liberty was"
puts $h "made with HSPICE (its sim_opt \"runlvl=5 accurate=1\"), on models that may differ from the open_pdks ngspice"
puts $h "ones; that part is not separated here. The worst relative entries are near-zero values (a 2 ps delay of"
puts $h "mux2i_1 at a 1.5 ns input slew, an internal-power entry crossing zero), where any absolute difference is a"
puts $h "large ratio. Pin capacitance: ours is 5-20 % above the kit's on the buffered inputs (C-only extraction of the"
puts $h "gate nets; the kit's rise and fall values differ where ours, integrated over the whole edge, are nearly equal)."
puts $h "Internal power agrees within the target for the buffers and inverters; the muxes' medians are 3-14 %.\n"
puts $h "On the R+C netlists (the figures above) the delay/transition error did not close: the median over the"
puts $h "worst cell went from 24.2 % (C-only, first run) to 45.1 %. So the missing wire R was not the whole cause;"
puts $h "not yet found which side of the comparison moved (the R+C kit extraction, or our fast settings at the"
puts $h "kit's own indices, which reach 1.5 ns slews and loads up to max_capacitance). Open in the unmet list.\n"
if {[info exists worsts]} {
    puts $h "Worst entry per cell, corner and kind:\n\n| corner | cell | kind | entry |\n|---|---|---|---|"
    foreach w $worsts { puts $h $w }
}
close $h
if {[llength $nofig]} {
    puts "FAIL char_vs_kit $out: no figures for [join $nofig {; }]"
} else {
    puts "PASS char_vs_kit $out: [llength $cells] kit cells x [llength $corners] corners compared (delay/transition median [format %.1f [expr {[dict get $sum delay_med] * 100}]] %, worst [format %.1f [expr {[dict get $sum delay_worst] * 100}]] %, pin cap [format %.1f [expr {[dict get $sum cap] * 100}]] %, power median [format %.1f [expr {[dict get $sum power_med] * 100}]] %; targets in the unmet list)"
}
