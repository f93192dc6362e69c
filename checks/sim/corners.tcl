# The simulation corners: model section of sky130.lib.spice, supply and temperature.
set octim_corners {
    tt {lib tt vdd 1.80 temp 25  name tt_025C_1v80}
    ss {lib ss vdd 1.60 temp 100 name ss_100C_1v60}
}
