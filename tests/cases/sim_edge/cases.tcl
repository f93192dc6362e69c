# Boundary cases of the cell benches' judges (checks/sim/judge.tcl), fed measured figures just
# inside and just past each limit without a simulation (checks/limits/sim_cases.tcl). One case a
# line: name, judge, cell (its spec.tcl gives the limits), corner, the measured figures, the
# expected verdict, a regexp the result line must match (or {}), and spec entries replaced for the
# case (or nothing). Figures as the benches measure them: tie {v V}; diode {iclamp iblock0 iblock}
# in A as ngspice's i(V) of the pin's source; decap {cap F ileak A}; gdi {lo0 lo1 hi0 hi1 trip} V.

# tie cells: the output within dc_tol_mv (50 mV) of its rail (the corner's VDD or 0), either way
tiehi_tt_below_inside  tie octim_sc18__tiehi_1 tt {v 1.751} PASS {}
tiehi_tt_below_past    tie octim_sc18__tiehi_1 tt {v 1.749} FAIL {51.0 mV > 50}
tiehi_tt_above_inside  tie octim_sc18__tiehi_1 tt {v 1.849} PASS {}
tiehi_tt_above_past    tie octim_sc18__tiehi_1 tt {v 1.851} FAIL {51.0 mV > 50}
tielo_tt_above_inside  tie octim_sc18__tielo_1 tt {v 0.049} PASS {}
tielo_tt_above_past    tie octim_sc18__tielo_1 tt {v 0.051} FAIL {51.0 mV > 50}
tielo_tt_below_inside  tie octim_sc18__tielo_1 tt {v -0.049} PASS {}
tielo_tt_below_past    tie octim_sc18__tielo_1 tt {v -0.051} FAIL {51.0 mV > 50}
# the rail is the corner's supply: 1.60 V at ss, 1.95 V at ff
tiehi_ss_below_inside  tie octim_sc18__tiehi_1 ss {v 1.551} PASS {}
tiehi_ss_below_past    tie octim_sc18__tiehi_1 ss {v 1.549} FAIL {51.0 mV > 50}
tiehi_ff_below_inside  tie octim_sc18__tiehi_1 ff {v 1.901} PASS {}
tiehi_ff_below_past    tie octim_sc18__tiehi_1 ff {v 1.899} FAIL {51.0 mV > 50}
tielo_ss_above_past    tie octim_sc18__tielo_1 ss {v 0.051} FAIL {51.0 mV > 50}
tielo_ff_above_past    tie octim_sc18__tielo_1 ff {v 0.051} FAIL {51.0 mV > 50}

# antenna diode: at least 1 uA clamping at -0.8 V, flowing out of the pin into its source; at most
# 1 nA either way with the pin at VGND and at VPWR
diode_clamp_inside     diode octim_sc18__diode_1 tt {iclamp 1.01e-6 iblock0 0 iblock 1e-12} PASS {}
diode_clamp_past       diode octim_sc18__diode_1 tt {iclamp 0.99e-6 iblock0 0 iblock 1e-12} FAIL {0.99 uA}
diode_clamp_reversed   diode octim_sc18__diode_1 tt {iclamp -5e-6 iblock0 0 iblock 1e-12} FAIL {-5.00 uA}
diode_block_inside     diode octim_sc18__diode_1 tt {iclamp 5e-6 iblock0 0 iblock 0.99e-9} PASS {}
diode_block_past       diode octim_sc18__diode_1 tt {iclamp 5e-6 iblock0 0 iblock 1.01e-9} FAIL {1.0100 nA}
diode_block_neg_inside diode octim_sc18__diode_1 tt {iclamp 5e-6 iblock0 0 iblock -0.99e-9} PASS {}
diode_block_neg_past   diode octim_sc18__diode_1 tt {iclamp 5e-6 iblock0 0 iblock -1.01e-9} FAIL {1.0100 nA}
diode_block0_inside    diode octim_sc18__diode_1 tt {iclamp 5e-6 iblock0 0.99e-9 iblock 1e-12} PASS {}
diode_block0_past      diode octim_sc18__diode_1 tt {iclamp 5e-6 iblock0 1.01e-9 iblock 1e-12} FAIL {1.0100 nA}
diode_block0_neg_past  diode octim_sc18__diode_1 tt {iclamp 5e-6 iblock0 -1.01e-9 iblock 1e-12} FAIL {1.0100 nA}
diode_ss_clamp_past    diode octim_sc18__diode_1 ss {iclamp 0.99e-6 iblock0 0 iblock 1e-12} FAIL {0.99 uA}
diode_ff_block_past    diode octim_sc18__diode_1 ff {iclamp 5e-6 iblock0 0 iblock 1.01e-9} FAIL {1.0100 nA}

# decaps: VPWR-VGND capacitance at least cap_ff_min (decap_4 15 fF, decap_8 30 fF), leakage at
# most 1 nA either way
decap4_cap_inside      decap octim_sc18__decap_4 tt {cap 15.15e-15 ileak 1e-12} PASS {}
decap4_cap_past        decap octim_sc18__decap_4 tt {cap 14.85e-15 ileak 1e-12} FAIL {14.85 fF}
decap8_cap_inside      decap octim_sc18__decap_8 tt {cap 30.3e-15 ileak 1e-12} PASS {}
decap8_cap_past        decap octim_sc18__decap_8 tt {cap 29.7e-15 ileak 1e-12} FAIL {29.70 fF}
decap4_leak_inside     decap octim_sc18__decap_4 tt {cap 20e-15 ileak 0.99e-9} PASS {}
decap4_leak_past       decap octim_sc18__decap_4 tt {cap 20e-15 ileak 1.01e-9} FAIL {1.0100 nA}
decap4_leak_neg_past   decap octim_sc18__decap_4 tt {cap 20e-15 ileak -1.01e-9} FAIL {1.0100 nA}
decap8_ss_cap_past     decap octim_sc18__decap_8 ss {cap 29.7e-15 ileak 1e-12} FAIL {29.70 fF}
decap4_ff_leak_past    decap octim_sc18__decap_4 ff {cap 20e-15 ileak 1.01e-9} FAIL {1.0100 nA}

# GDI window: low, high and trip each within 30 mV of spec.tcl's, either way (mux2gdi_1 tt: low
# 0.48, high 1.18, trip 0.79; low is the higher of lo0/lo1, high the lower of hi0/hi1)
gdi_base               gdi octim_sc18__mux2gdi_1 tt {lo0 0.47 lo1 0.48 hi0 1.18 hi1 1.19 trip 0.79} PASS {}
gdi_low_up_inside      gdi octim_sc18__mux2gdi_1 tt {lo0 0.47 lo1 0.509 hi0 1.18 hi1 1.19 trip 0.79} PASS {}
gdi_low_up_past        gdi octim_sc18__mux2gdi_1 tt {lo0 0.47 lo1 0.511 hi0 1.18 hi1 1.19 trip 0.79} FAIL {low by \+0.031}
gdi_lo0_alone_past     gdi octim_sc18__mux2gdi_1 tt {lo0 0.511 lo1 0.48 hi0 1.18 hi1 1.19 trip 0.79} FAIL {low by \+0.031}
gdi_low_down_inside    gdi octim_sc18__mux2gdi_1 tt {lo0 0.451 lo1 0.451 hi0 1.18 hi1 1.19 trip 0.79} PASS {}
gdi_low_down_past      gdi octim_sc18__mux2gdi_1 tt {lo0 0.449 lo1 0.449 hi0 1.18 hi1 1.19 trip 0.79} FAIL {low by -0.031}
gdi_high_up_inside     gdi octim_sc18__mux2gdi_1 tt {lo0 0.47 lo1 0.48 hi0 1.209 hi1 1.209 trip 0.79} PASS {}
gdi_high_up_past       gdi octim_sc18__mux2gdi_1 tt {lo0 0.47 lo1 0.48 hi0 1.211 hi1 1.211 trip 0.79} FAIL {high by \+0.031}
gdi_high_down_inside   gdi octim_sc18__mux2gdi_1 tt {lo0 0.47 lo1 0.48 hi0 1.151 hi1 1.19 trip 0.79} PASS {}
gdi_high_down_past     gdi octim_sc18__mux2gdi_1 tt {lo0 0.47 lo1 0.48 hi0 1.18 hi1 1.149 trip 0.79} FAIL {high by -0.031}
gdi_trip_up_inside     gdi octim_sc18__mux2gdi_1 tt {lo0 0.47 lo1 0.48 hi0 1.18 hi1 1.19 trip 0.819} PASS {}
gdi_trip_up_past       gdi octim_sc18__mux2gdi_1 tt {lo0 0.47 lo1 0.48 hi0 1.18 hi1 1.19 trip 0.821} FAIL {trip by \+0.031}
gdi_trip_down_inside   gdi octim_sc18__mux2gdi_1 tt {lo0 0.47 lo1 0.48 hi0 1.18 hi1 1.19 trip 0.761} PASS {}
gdi_trip_down_past     gdi octim_sc18__mux2gdi_1 tt {lo0 0.47 lo1 0.48 hi0 1.18 hi1 1.19 trip 0.759} FAIL {trip by -0.031}
# the 0.10 V margin of the trip point inside the window, each side (spec window narrowed to the
# margin so that the 30 mV comparison holds and only the margin decides)
gdi_margin_low_inside  gdi octim_sc18__mux2gdi_1 tt {lo0 0.68 lo1 0.689 hi0 1.18 hi1 1.19 trip 0.79} PASS {} swing {margin 0.10 tt {low 0.69 high 1.18 trip 0.79}}
gdi_margin_low_past    gdi octim_sc18__mux2gdi_1 tt {lo0 0.68 lo1 0.691 hi0 1.18 hi1 1.19 trip 0.79} FAIL {trip not inside by 0.10} swing {margin 0.10 tt {low 0.69 high 1.18 trip 0.79}}
gdi_margin_high_inside gdi octim_sc18__mux2gdi_1 tt {lo0 0.47 lo1 0.48 hi0 0.891 hi1 0.90 trip 0.79} PASS {} swing {margin 0.10 tt {low 0.48 high 0.89 trip 0.79}}
gdi_margin_high_past   gdi octim_sc18__mux2gdi_1 tt {lo0 0.47 lo1 0.48 hi0 0.889 hi1 0.90 trip 0.79} FAIL {trip not inside by 0.10} swing {margin 0.10 tt {low 0.48 high 0.89 trip 0.79}}
# one corner off while the others hold (mux2gdi_4: tt 0.50/1.18/0.79, ss 0.52/0.99/0.73, ff 0.48/1.31/0.83)
gdi4_tt_at_spec        gdi octim_sc18__mux2gdi_4 tt {lo0 0.50 lo1 0.50 hi0 1.18 hi1 1.18 trip 0.79} PASS {}
gdi4_ss_high_past      gdi octim_sc18__mux2gdi_4 ss {lo0 0.52 lo1 0.52 hi0 0.959 hi1 0.99 trip 0.73} FAIL {high by -0.031}
gdi4_ff_at_spec        gdi octim_sc18__mux2gdi_4 ff {lo0 0.48 lo1 0.48 hi0 1.31 hi1 1.31 trip 0.83} PASS {}
