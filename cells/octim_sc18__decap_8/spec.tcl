# octim_sc18__decap_8: what it is and the test it gets: capacitance VPWR-VGND at least 5 fF per um2 of gate
# (below the thin oxide's ~8 fF/um2), DC leakage at most 1 nA (gate and junction only)
dict create function {} kind decap sites 8 inputs {} outputs {} test decap \
    cap_ff_min [expr {5.0 * 2 * (1.4 + 1.6) * 1.0}] leak_na_max 1.0
