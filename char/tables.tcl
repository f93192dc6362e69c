# Table indices of the characterisation (one source for the characteriser, the library header
# and the re-simulation check). Slews in ns (20-80 %), loads in pF.
# input slews: the same for every cell
proc char_slews {} { return {0.02 0.05 0.1 0.2 0.5} }
# output loads: around the cell's rated load (5 fF x drive), from a fifth of it to four times
proc char_loads {drive} {
    return [lmap k {0.2 0.5 1 2 4} {format %g [expr {0.005 * $drive * $k}]}]
}
