# Sequential cells (spec kind seq), sourced by char/char.tcl with cell, corner, out, here set:
# the sequential characteriser char/seqchar.tcl (clock->Q, setup/hold, recovery/removal, min
# pulse width, pin power, leakage per state) writes the Liberty group, in a process of its own.
exec tclsh [file join $here seqchar.tcl] $cell $corner $out >@stdout 2>@stderr
