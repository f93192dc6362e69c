# checks/lib_entries: the Liberty's power and capacitance entries (issue 23)

A characteriser that doubled every internal energy and pin capacitance passed `make check`: the
re-simulation check (char/verify_arc.tcl) covers delay and transition only. These checks cover
`internal_power`, the pin capacitances and `leakage_power` (lib_entries.mk).

## 1. Re-simulation (`resim.tcl`, result `lib_entries`)

Figures in this section: the settings of resim.tcl and char/corners.tcl, where a paragraph names no
run.<!-- facts: checks/lib_entries/resim.tcl char/corners.tcl -->

Per cell and corner one ngspice process of its own on the cell's R+C netlist (char/bench.tcl for
the models, the netlist copy and the supplies, VPB on its own source; nothing of char.tcl's
measurement code), against the cell's group as the characteriser wrote it
(build/char/<corner>/<cell>.lib; views_equal ties the library to the committed lib/):

- internal power: every arc (related pin, sense) in every sensitising state of the other inputs
  (char/arcs.tcl `arc_states`: a group without `when` holds the worst state), one transient each
  at a slew and a load off the table indices (midway between indices 2 and 3, as verify_arc.tcl),
  the input rising at the start of one half period (the corner's `resim_half`, 4 ns at tt, 6 ns at
  ss) and falling at the next. The VPWR energy of each half less 1/2 C V^2 of the load is the
  internal energy of that output edge; the largest over the pin's arcs and states against the
  pin's rise_power / fall_power table interpolated bilinearly at the point;
- pin capacitance: the input's charge on each edge over VDD, the largest over its states, against
  rise_capacitance and fall_capacitance, and the largest mean of the two against `capacitance`
  (the characteriser's convention since issue 20: the largest state);
- leakage: a DC operating point per input state (VPWR power) with gmin 1e-15, against the
  leakage_power group of the same `when`, where the simulation or the Liberty exceeds 0.1 nW<!-- = in checks/lib_entries/resim.tcl -->;
  cell_leakage_power against the mean of the states. ngspice's default gmin (1e-12) puts about
  1.9 pA per node at VDD into VPWR (0.0034 nW each at tt): below 0.1 nW<!-- = in checks/lib_entries/resim.tcl --> the Liberty holds that
  floor, not the cell (inv_1 !A: 0.003358 nW in the Liberty, 0.00012 nW with gmin 1e-15; run of
  2026-12-17, commit 159a973).

Cells (run of 2026-12-17, commit 159a973): every cell with a logic function of its inputs at tt and ss (42 cells): not the sequential
cells and glitch-free muxes (their own benches), not tap/fill/decap/tie (no input), not the antenna
diode (its netlist loads the kit's whole model library: 11 CPU s), and of the mux4tg only drive 1:
a mux4tg has 64 sensitising states, 30-58 CPU s a corner for drives 4-16 against 1-5 s for every
other cell.

### Settings and tolerances, measured

Figures in this section: the run of 2026-12-17, commit 159a973, but the tolerances (resim.tcl's).

- Bench settings (`tmax 50 ps, reltol 3e-4, chgtol 1e-18`): against a reference of 1 ps maximum
  step, reltol 1e-4 and twice the half period, on all 45 combinational cells at tt: energy within
  0.93 % (mux4tg_1), pin charge within 0.15 %; the GDI muxes 2.3 % and 1.8 %, the difference
  between a 4 ns and an 8 ns half (their pass node keeps settling). ngspice's default chgtol
  (1e-14 C) is above the charge of a cell's fF nodes, so its step control did not see them: with
  it, a 20 ps maximum step left energy 4.2 % off on clkbuf_1 and a 50 ps one 26 % on mux2i_4.
- Bilinear interpolation at the off-index point: the bench at the four surrounding index points
  against the bench at the point itself, 45 cells at tt: energy within 1.73 % (mux2tg_16), 4.1 %
  on mux2gdi_4; pin charge moves by less than 0.1 % between those points.
- The characteriser's own limits against its 1 ps reference (char/README.md): energy 2 % of the
  point's cycle energy, pin capacitance 1 %.
- Tolerances: internal power 5 %<!-- = in checks/lib_entries/resim.tcl --> or 0.5 fJ<!-- = in checks/lib_entries/resim.tcl --> (0.9 + 1.7 + 2 %; the absolute part for the entries
  that cross zero: 2 % of the smallest cycle energy at the point, 0.023 pJ on mux2i_1 at tt),
  pin capacitance 3 %<!-- = in checks/lib_entries/resim.tcl --> (0.15 + 1 %, and the Liberty's value is a mean over table points against
  the bench's one point: up to 1.4 % on the inverters and buffers), leakage 2 %<!-- = in checks/lib_entries/resim.tcl --> (the same DC
  operating point: 0.0 % with gmin 1e-15, seven cells).

### What it finds on the library of 27a6144 (build/char of the lead's 04:30 build, tt and ss)

Figures in this section: the run of 2026-12-17, commit 27a6144 (the lead's build), by hand.

`make -j3` of the 84 results: 59 PASS, 25 FAIL (lib_points and the mutants all PASS).

- leakage_power (in 21 of the 25 lines, the only failure in 15): the default-gmin floor. Above
  0.1 nW it adds 2-20 % (mux2i_4 !S&A1&!A0 at tt: Liberty 0.1265 nW, the cell 0.1054 nW; mux4tg_1
  up to 11 %, mux2i_8 7 %, mux2tg_16 5 %). The one-line change proposed for char.tcl's leakage
  loop (`ng "option gmin=1e-15"` before the operating points) changes nothing else in the group
  (nand2_1 and mux2i_4 at tt, diffed against the committed char.tcl) and gives every state the
  bench's value (0.0 % on the 7 cells tried with states above 0.1 nW).
- internal power and pin charge where internal nodes settle after the output: the
  characteriser's window ends a few output transitions after the output edge, so energy and
  input charge drawn later are left out. mux4tg_4, A3 falling at tt: VPWR charge 24.3 fC 1 ns
  after the input edge, 26.0 fC after 2 ns, 26.07 fC after 4 ns; the window ends at ~0.9 ns.
  Liberty below the bench: mux4tg_1 fall_power 7.0 % (tt) and 11.7 % (ss, S0; mux4tg_4 and _8,
  run by hand, up to 12.6 %), mux2gdi_1 A0 fall_power 11.3 %, the GDI muxes' data-pin
  capacitance 3.2-5.5 %. A trial copy of char.tcl that re-ran each point until the VPWR current
  was steady brought mux2gdi_1 within 1.7 % (energy) and 1.1 % (capacitance), at 10 x its CPU
  time (mux4tg_1: 2340 CPU s against 308): not proposed. These 10 lines (mux2gdi_1/4/8/16 and
  mux4tg_1 at tt and ss) fail until the window is mended.

## 2. The shared reference points (`points.tcl`, result `lib_points`)

../shared/cases/c-lib-entries/points.tsv (read in place; a missing file is a FAIL): every row
(corner, cell, entry, pin / related pin / state, slew, load, reference, unit, tolerance) against
the committed lib/. The Liberty is read as a tool reads it (char/libread.tcl): internal power
interpolated bilinearly at (slew, load) in the output pin's internal_power group of the related
pin, a pin's `capacitance` attribute ("largest over the arcs' states": the characteriser's
convention), the leakage_power group whose `when` has the row's literals in any order. The
tolerance column is read generically: alternatives joined by "or", each "N %" of the reference
or "N unit" (any SI prefix of the row's unit). One line per cell and corner. On the committed
lib/ (unchanged since 6ec75ec; run of 2026-12-17, commit 159a973) the reader gives the liberty_now column within 0.015 % on every
row (the slew and load columns are rounded); every row passes, also on the Liberty of the lead's
build of 27a6144 (build/lib).

## 3. Mutants (`mutant.sh`, results under build/res/harness)

- `mutant_lib_entries_char2`: a copy of char/ whose char.tcl doubles internal energy and pin
  charge (sed on the line computing `ev` and on each `c$e]) / $vdd * 1e12`; the mutant fails
  itself when the sed finds no line) characterises nand2_1 at tt; resim.tcl must fail on
  internal_power and capacitance.
- `mutant_lib_entries_leak2`: nand2_1's group with every leakage value doubled
  (`scale_lib.tcl`); resim.tcl must fail on leakage_power.
- `mutant_lib_points` power / cap / leakage: lib/ with that entry type doubled in every cell;
  every row of that entry type in points.tsv must fail.

    make -j3 build/res/lib_entries/tt.octim_sc18__nand2_1.res build/res/lib_entries/points.res
