# octim_sc18__mux2gdi_16: what it is and the test it gets. swing: the pass node g within a 2 ns half period
# (checks/sim/gdi_window.tcl) and the restoring inverter trip point, per corner, in volts.
dict create function {X = S ? A1 : A0} lib_function {(A0&!S) | (A1&S)} kind mux2gdi drive 16 load_ff 80 \
    inputs {S A1 A0} outputs {X} test transient \
    swing {margin 0.10 tt {low 0.48 high 1.18 trip 0.79} ss {low 0.49 high 1.00 trip 0.73} ff {low 0.47 high 1.31 trip 0.83}}
