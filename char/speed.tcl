# Accuracy and speed of the characteriser's fast settings against the slow reference: each cell
# is characterised twice at one corner, with the fast settings (char/char.tcl) and with -ref 1
# (1 ps step, ngspice's default options, windows twice as long) at the same indices; every table
# entry is compared. Limits: delay and transition within 1 %, pin capacitance within 1 %, energy
# within 2 % of the point's cycle energy (VPWR energy of the rising plus the falling half: an
# internal-power entry is that energy less 1/2 C V^2 and crosses zero, and the VPWR energy of a
# falling output is near zero, so neither can carry a relative error of its own).
# Writes OUTDIR/speed.md (CPU time and table points per CPU second of each run) and one result
# line per cell to stdout.
# usage: tclsh char/speed.tcl CORNER OUTDIR CELL...
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here ..]]
source [file join $here corners.tcl]
source [file join $here libread.tcl]
lassign $argv corner dir
set cells [lrange $argv 2 end]
# OCTIM_FAST: other fast settings to try (a dict, passed as char.tcl -fast)
set try [expr {[info exists ::env(OCTIM_FAST)] ? $::env(OCTIM_FAST) : {}}]
file mkdir $dir
set vdd [dict get $::octim_corners $corner vdd]
set lim {delay 0.01 transition 0.01 energy 0.02 cap 0.01}

# run the characteriser; returns {cpu-seconds points table-seconds}
proc run {cell lib args} {
    global here corner
    set tf $lib.cpu
    set out [exec /usr/bin/time -f "%U %S" -o $tf tclsh [file join $here char.tcl] $cell $corner $lib {*}$args 2>@1]
    set h [open $tf]; lassign [split [lindex [split [string trim [read $h]] \n] end]] u s; close $h
    regexp {OCTIM points (\d+)} $out -> n
    regexp {probe\+tables ([0-9.]+)} $out -> tt
    return [list [expr {$u + $s}] $n $tt]
}
# the figure kind of a table group
proc kind {grp} {
    if {[string match cell_* $grp]} { return delay }
    if {[string match *_transition $grp]} { return transition }
    return energy
}
set rows {}
set tot {fast 0 ref 0 pts 0 ftab 0 rtab 0}
foreach cell $cells {
    set fl [file join $dir $cell.fast.lib]; set rl [file join $dir $cell.ref.lib]
    # OCTIM_KEEPREF (trying settings): keep a previous reference and its indices
    if {![file exists $rl.t] || ![info exists ::env(OCTIM_KEEPREF)]} {
        lassign [run $cell $fl -fast $try] fcpu n ftab
        file copy -force [file rootname $fl].idx $rl.idx
        lassign [run $cell $rl -ref 1 -index $rl.idx] rcpu - rtab
        set h [open $rl.t w]; puts $h [list $rcpu $rtab]; close $h
    } else {
        lassign [run $cell $fl -fast $try -index $rl.idx] fcpu n ftab
        set h [open $rl.t]; lassign [read $h] rcpu rtab; close $h
    }
    set fr [libr_records $fl $cell]; set rr [libr_records $rl $cell]
    set worst {delay 0 transition 0 energy 0 cap 0}
    set where {}
    set pw {}
    foreach a $fr b $rr {
        if {[dict get $a kind] eq "cap"} {
            foreach k {rise_capacitance fall_capacitance} {
                set e [expr {abs([dict get $a $k] - [dict get $b $k]) / [dict get $b $k]}]
                if {$e > [dict get $worst cap]} { dict set worst cap $e; dict set where cap "[dict get $a pin] $k" }
            }
            continue
        }
        set k [kind [dict get $a grp]]
        if {$k eq "energy"} { dict set pw [dict get $a related] [dict get $a grp] [list $a $b]; continue }
        foreach ra [dict get $a rows] rb [dict get $b rows] {
            foreach va $ra vb $rb l [dict get $a i2] {
                set e [expr {abs($va - $vb) / max(abs($vb), 1e-12)}]
                if {$e > [dict get $worst $k]} {
                    dict set worst $k $e; dict set where $k "[dict get $a related] [dict get $a grp] $vb at load $l"
                }
            }
        }
    }
    # energy: each entry against the point's cycle energy (reference)
    dict for {rel g} $pw {
        lassign [dict get $g rise_power] ar br; lassign [dict get $g fall_power] af bf
        foreach rar [dict get $ar rows] rbr [dict get $br rows] raf [dict get $af rows] rbf [dict get $bf rows] {
            foreach v1 $rar w1 $rbr v2 $raf w2 $rbf l [dict get $ar i2] {
                set half [expr {0.5 * $l * $vdd * $vdd}]
                set cyc [expr {$w1 + $w2 + 2 * $half}]
                set e [expr {max(abs($v1 - $w1), abs($v2 - $w2)) / $cyc}]
                if {$e > [dict get $worst energy]} { dict set worst energy $e; dict set where energy "$rel cycle [format %.5f $cyc] pJ at load $l" }
            }
        }
    }
    set bad {}
    dict for {k e} $worst { if {$e > [dict get $lim $k]} { lappend bad [format "%s %.2f %% (%s)" $k [expr {$e * 100}] [dict get $where $k]] } }
    set figs [join [lmap {k e} $worst {format "%s %.2f %%" $k [expr {$e * 100}]}] ", "]
    if {[llength $bad]} {
        puts "FAIL char_speed $cell $corner: fast settings off the reference: [join $bad {; }]"
    } else {
        puts "PASS char_speed $cell $corner: every table entry within the limits of the reference (worst $figs); $n points, [format %.2f $ftab] s vs [format %.2f $rtab] s"
    }
    lappend rows [list $cell $n $fcpu $rcpu $ftab $rtab $worst]
    dict incr tot pts $n
    foreach {k v} [list fast $fcpu ref $rcpu ftab $ftab rtab $rtab] { dict set tot $k [expr {[dict get $tot $k] + $v}] }
}
set h [open [file join $dir speed.md] w]
puts $h "# Characteriser speed and accuracy, $corner (generated by char/speed.tcl)\n"
puts $h "Fast settings (char/char.tcl) against the reference (-ref 1: 1 ps step, default options, windows"
puts $h "options) at the same indices. CPU s: the whole process (model load included); table s: wall time"
puts $h "of the probe and table transients only. Worst |error| over every entry.\n"
puts $h "| cell | points | fast CPU s | ref CPU s | fast table s | ref table s | points/s fast | points/s ref | delay | transition | energy | pin cap |"
puts $h "|---|---|---|---|---|---|---|---|---|---|---|---|"
foreach r $rows {
    lassign $r cell n fc rc ft rt w
    puts $h [format "| %s | %d | %.2f | %.2f | %.2f | %.2f | %.1f | %.1f | %.2f %% | %.2f %% | %.2f %% | %.2f %% |" $cell $n $fc $rc $ft $rt \
        [expr {$n / $fc}] [expr {$n / $rc}] {*}[lmap k {delay transition energy cap} {expr {[dict get $w $k] * 100}}]]
}
dict with tot {
    puts $h [format "| all | %d | %.2f | %.2f | %.2f | %.2f | %.1f | %.1f | | | | |" $pts $fast $ref $ftab $rtab [expr {$pts / $fast}] [expr {$pts / $ref}]]
}
close $h
