# octim_sc18__diode_1: what it is and the test it gets: with DIODE pulled 0.8 V below VGND the
# diode clamps (at least 1 uA from the well, out of the pin), with DIODE at VGND and at VPWR it
# blocks (at most 1 nA either way; checks/sim/judge.tcl)
dict create function {} kind diode inputs {DIODE} outputs {} test diode \
    clamp_v -0.8 clamp_ua_min 1.0 block_na_max 1.0
