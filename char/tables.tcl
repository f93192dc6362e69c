# Table indices of the characterisation (one source for the characteriser, the library header
# and the re-simulation check). Slews in ns (20-80 %), loads in pF. 7 x 7 like the kit.
#
# How the indices are chosen (README "Characterisation tables"):
# - input slews: the same for every cell, geometric from 10 ps to 1.5 ns (the kit's own seven
#   values); 1.5 ns is the max_transition of every input pin and the library default.
# - max_capacitance of an output: measured per cell and corner, as the kit does it: the load at
#   which the slowest output edge of the slowest arc reaches a 1.5 ns transition (char_maxtran),
#   at the middle input slew. A weak output gets a small max_capacitance and a strong one a large
#   one without a per-drive constant to keep up to date (drive only sets the first probe load).
# - loads: geometric from 0.5 fF (below the smallest input pin of the library, so a pin-to-pin
#   net is never below the table) to max_capacitance: delay and transition are close to linear
#   in the load, so a geometric grid keeps the small-load corner of the table dense where the
#   clock nets of a block sit, and costs nothing in interpolation error at large loads.
# the input slews (ns)
proc char_slews {} { return [lmap i {0 1 2 3 4 5 6} {format %.6g [expr {0.01 * pow(150.0, $i / 6.0)}]}] }
# the transition that defines max_capacitance, and every input's max_transition (ns)
proc char_maxtran {} { return 1.5 }
# the smallest load index (pF)
proc char_minload {} { return 0.0005 }
# the load indices up to max_capacitance cmax (pF), geometric
proc char_loads {cmax} {
    set c0 [char_minload]
    return [lmap i {0 1 2 3 4 5 6} {format %.6g [expr {$c0 * pow($cmax / $c0, $i / 6.0)}]}]
}
# estimate of a figure (delay or transition, s) at load l from the probe points {c v ...} of an
# arc's output edge: piecewise linear in the load, extrapolated from the end segments (the
# characterisers' windows: char.tcl, clkmux.tcl)
proc char_est {pts l} {
    set pts [lsort -real -index 0 -stride 2 $pts]
    set n [expr {[llength $pts] / 2}]
    # one point: proportional to the load above it (an upper bound for an affine figure)
    if {$n == 1} { return [expr {[lindex $pts 1] * max(1.0, $l / [lindex $pts 0])}] }
    set i 0
    while {$i < $n - 2 && $l > [lindex $pts [expr {2 * ($i + 1)}]]} { incr i }
    lassign [lrange $pts [expr {2 * $i}] [expr {2 * $i + 3}]] c0 v0 c1 v1
    return [expr {max($v0 + ($v1 - $v0) * ($l - $c0) / ($c1 - $c0), 0.1 * $v0)}]
}
