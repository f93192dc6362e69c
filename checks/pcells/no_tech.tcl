# Magic batch started WITHOUT the kit's magicrc: the fet PCell must refuse with the named
# error (parameter tech) and draw nothing. Writes one result line to OCTIM_OUT/no_tech.res.
set root $::env(OCTIM_ROOT)
source $root/pcells/pcells.tcl
set out [open $::env(OCTIM_OUT)/no_tech.res w]
set rc [catch {octim::pc::fet {flavour nfet_01v8 W 1 L 0.15}} msg opts]
set code [expr {[dict exists $opts -errorcode] ? [dict get $opts -errorcode] : ""}]
set t [expr {[catch {tech name} n] ? "?" : $n}]
if {$rc == 1 && $code eq {OCTIM PARAM tech tech}} {
    puts $out "PASS pcell_badparam no_tech: refused in technology '$t' ($msg)"
} else {
    puts $out "FAIL pcell_badparam no_tech: technology '$t', rc $rc, error '$code' ($msg)"
}
close $out
quit -noprompt
