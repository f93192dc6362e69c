<!-- expect: FAIL "706 instances but count" -->
# A checked count that the generated netlist no longer gives

clkgrid (706 instances<!-- = count build/designs/clkgrid/clkgrid.v {^\s+octim_sc18__} --> before taps and fill).
