# The simulation corners: model section of sky130.lib.spice, supply, temperature, Liberty name, and
# the half period of the characterisation (char_half) and re-simulation (resim_half) pulses, long
# enough for the slowest arc of the corner to settle.
set octim_corners {
    tt {lib tt vdd 1.80 temp 25  name tt_025C_1v80 char_half 3e-9 resim_half 4e-9}
    ss {lib ss vdd 1.60 temp 100 name ss_100C_1v60 char_half 5e-9 resim_half 6e-9}
    ff {lib ff vdd 1.95 temp -40 name ff_n40C_1v95 char_half 3e-9 resim_half 4e-9}
}
