# Magic batch: every bad-parameter case must raise the named error (parameter and rule)
# and leave the cell empty. One result line per case on stdout-file OCTIM_OUT/bad_params.res.
set root $::env(OCTIM_ROOT)
source $root/pcells/pcells.tcl
source $root/pcells/magic_util.tcl

# list of paint types present in the loaded cell (empty list = nothing drawn)
proc drawn_types {} {
    box values -1000um -1000um 1000um 1000um
    select area
    set t [lindex [what -list] 0]
    select clear
    return $t
}

set out [open $::env(OCTIM_OUT)/bad_params.res w]
# control: the emptiness probe must see a painted rectangle, or no case can be trusted
new_cell probe_control
octim::pc::rect locali 0 0 170 170
set control [expr {[llength [drawn_types]] > 0}]
set i 0
foreach f [lsort [glob $root/tests/cases/pcells_bad/*.tcl]] {
    set c [source $f]
    set name [file rootname [file tail $f]]
    new_cell bad_[incr i]
    set rc [catch {{*}[dict get $c call]} msg opts]
    set code [expr {[dict exists $opts -errorcode] ? [dict get $opts -errorcode] : ""}]
    set left [drawn_types]
    set want [list OCTIM PARAM [dict get $c param] [dict get $c rule]]
    if {!$control} {
        puts $out "FAIL pcell_badparam $name: emptiness probe blind"
    } elseif {$rc != 1} {
        puts $out "FAIL pcell_badparam $name: no error raised"
    } elseif {$code ne $want} {
        puts $out "FAIL pcell_badparam $name: error '$code' ($msg), wanted '$want'"
    } elseif {[llength $left]} {
        puts $out "FAIL pcell_badparam $name: layout left behind ($left)"
    } else {
        puts $out "PASS pcell_badparam $name"
    }
}
close $out
quit -noprompt
