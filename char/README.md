# char/: the characteriser

`char.tcl CELL CORNER OUT` characterises one cell at one corner in one ngspice process (pipe mode:
the models load once, Tcl sends each transient and reads its measurements back). It reads the
cell's `spec.tcl` and whatever `<cell>_pex.spice` the build wrote, and writes the Liberty cell
group (`libwriter.tcl`); `mklib.tcl` assembles the library. Options: `-spec`, `-dir`, `-index`
(a kit cell, or other indices), `-ref 1` (the slow reference), `-fast {...}` (settings to try).

## Characterisation tables

<!-- facts: char/tables.tcl -->
7 x 7 like the kit (`tables.tcl` is the one source):

- input slew (20-80 %): 10 ps to 1.5 ns, geometric, the kit's seven values, for every cell;<!-- facts: char/tables.tcl -->
  1.5 ns is `max_transition` on every input pin and the library's `default_max_transition`.
- `max_capacitance` of each output is measured per cell and corner, by the kit's own rule: the<!-- facts: char/tables.tcl char/char.tcl -->
  load at which the slower output edge of the slowest arc reaches a 1.5 ns transition, at the
  middle input slew (a probe of three loads per arc, secant on the transition). So a weak cell
  (a drive-1 mux) gets a small one and clkbuf_16 a large one, with no per-drive constant to
  keep up to date; `drive` in spec.tcl only sizes the first probe load (10 fF x drive).
  At tt (lib/octim_sc18__tt_025C_1v80.lib, which `make` regenerates): clkinv_1 0.1611 pF<!-- = lib tt clkinv_1 Y max_capacitance -->,
  clkbuf_16 1.753 pF<!-- = lib tt clkbuf_16 X max_capacitance -->, mux2tg_1 0.1645 pF<!-- = lib tt mux2tg_1 X max_capacitance -->; every output pin of every cell has its own there.
- loads: geometric from 0.5 fF (below any input pin, so no net is under the table) to<!-- facts: char/tables.tcl char/verify_arc.tcl -->
  max_capacitance. Delay and transition are near-linear in the load, so the geometric grid keeps
  the small-load corner, where clock nets sit, dense and costs nothing in interpolation error at
  large loads (the re-simulation check `verify_arc.tcl` measures off-index points within 10 %).
- every sense of an arc gets its own timing group (a mux select: positive_unate and
  negative_unate, as in the kit); internal power per related pin is the worse sense.
- the worst sensitising state (issue 20). A group without `when` is what STA uses whatever the
  other inputs hold, so its tables hold the worst of the states in which the arc switches: a mux's
  unselected data inputs are other clocks, and mux4tg_1's selected input fell 36 % later with them
  high than in the one state characterised before (run of 2026-12-17, commit 27a6144). `char.tcl`
  runs every sensitising state of an arc once at the middle slew and a small load (10 fF<!-- = in char/char.tcl -->
  x drive; the kit's first load index / 16 with `-index`), keeps for each output edge the states
  within 2 %<!-- = in char/char.tcl --> of its largest delay and of its
  largest transition, and runs full tables for them: one pass when one state is the worst of
  both edges, a pass per state otherwise (mux4tg_1's data arcs: the fall is slowest with the
  unselected inputs high, its transition longest with them low), or one pass that switches the
  other inputs between the two halves of each point when each edge has its own single worst state
  (the inputs switch with the related pin high, where both states give the same output, and the
  input's second edge waits a further half; the energy windows leave that gap out). Each table entry
  is the worst over the passes, energy included; a pin's capacitance is the mean over the points of
  each state's pass, the largest state. The log (`build/char/<corner>/<cell>.lib.log`) lists every
  state's figures and the passes. `verify_arc.tcl` re-simulates every sensitising state off the
  indices against the tables. Cost: mux4tg_1 at tt 392 table points before, 784 + 64 state
  points now (its four data arcs and four select arcs each need two passes).
- internal power per output edge, the kit's convention (checked against its tables): VPWR energy
  of the half period after the input edge less 1/2 C V^2 of the load on both edges (negative on a
  falling edge at large loads). The tools add 1/2 C V^2 per toggle as switching power.

<!-- facts: char/tables.tcl -->
`table_range.tcl` checks the blocks' lookups against the ranges (OpenSTA does not warn when it
extrapolates): every input pin's slew within 10 ps-1.5 ns, no max_transition/max_capacitance
violator (`build/res/char/range.<block>.<corner>.res`).

## Speed

Figures in this section: the run of 2026-12-16, commit 9dc5ba6, where a paragraph names no other
(they are not remade by `make check`; a run's own throughput is in build/reports/char_throughput.md).

Where the time went (old characteriser, tt, 31 cells, 5 x 5): 5.0 CPU s per process only to read
the kit's model library, a fixed 6 ns transient per point at a 5 ps maximum step (1 220+ time
points each). What changed, each kept only if the tables stay within the limits below:

- `bench_models` (bench.tcl): a model file with the kit's five core-FET subcircuits cut out of
  `models_fet.spice` (the other lines of every file as the kit's): 5.0 s -> 0.2 s per process.
  Libraries are bit-identical to those with the full library (tried on clkinv_1).
- per-point windows: each half period = ramp + delay + 4 x transition + 30 ps, estimated from a
  three-load probe per arc; a point is re-run 1.5 x longer when the output is not within 0.2 %
  of its rail at the end of a half (the energy integral is complete).
- time steps: coarse (window / 100) away from the output edges; where an edge is expected, PWL
  breakpoint sources force steps of about a fifth of that edge's transition, and ten more
  breakpoints lie between the end of the input ramp and each expected edge (the internal nodes
  move there). Where an edge is expected: from the two previous slews at the same load; on the
  first slew of a table, from the previous loads at that slew (extrapolated in the load); at the
  table's first point, from the probe. A point whose edge lands outside its interval is re-run
  with a global bound (transition / 20), one whose edge is faster than the spacing assumed is
  re-run with the spacing of the edge seen. `.option reltol=1e-4` (tighter than the default):
  with the default the 0.2 pF points of mux2tg_1 were 1.4 % off in delay.
- issue 19: the first slew of every table used to run with the global bound (no previous slew
  to predict from): 25-52 % of all time steps of a cell, mux4tg_16 at tt 226 484 of 483 914
  (run of 2026-12-17, commit c169ced). Predicted as above, mux4tg_16 at tt takes 302 481 time
  steps, and the lead breakpoints resolve the internal nodes before the output edge: a mux2gdi_16
  fall delay read 1.1 % short of the 1 ps reference at the first slew without them, and every
  delay is within 0.6 % of it with them (run of 2026-12-17, commit 49a66f3).
- issue 19, held inputs: an input held at a level was a PULSE between equal levels with a 2 ns
  period, and ngspice puts a breakpoint (a step cut to a tenth, the integration order to one) at
  every corner of a PULSE source, constant or not: one mux4tg_1 point took 436 time steps with
  them, about 16 at each nanosecond corner, and 240 with the held levels' corners beyond the
  transient; mux4tg_16 at tt 244 673 time steps in all (run of 2026-12-17, commit 985620f).
  The same fix in checks/lib_entries/resim.tcl. Tried and not kept (char_speed failed): three or
  two and a half breakpoints per transition instead of five (mux2tg_1 transition 1.07-1.17 % off
  the reference), ngspice's truncation-error control alone (trtol 1 or 2, no breakpoints: 9-26 %),
  narrower edge intervals (2.4-2.6 %); half the coarse steps between edges
  passed but took about the same CPU (clkinv_1 1.28 against 1.34 s, energy 1.66 % off the
  reference against 1.18 %).

<!-- facts: char/speed.tcl char/char.tcl -->
Accuracy, `speed.tcl` (in `make check` for clkinv_1 and mux2tg_1 at tt, `build/char_speed/speed.md`):
every table entry against the reference, `-ref 1`, at the same indices: 1 ps step, ngspice's
default options, windows twice as long. Limits: delay and transition 1 %, energy 2 % (of the
point's cycle energy: the per-edge internal entry crosses zero), pin capacitance 1 %.

The 5 ps step first proposed as reference was itself up to 5 % off on the 10-20 ps transitions of
the small loads (against a 0.25 ps step; 1 ps is within 0.3 % of it), so the reference is 1 ps.
Measured (tt): worst delay 0.77 %, transition 0.36 %, energy 0.16 %, pin capacitance 0.75 % over clkinv_1,
mux2tg_1, clkbuf_16 (294 points); the fast run 15 CPU s against 187 CPU s for the reference.

Throughput, table points per CPU second per core (`build/reports/char_throughput.md` by
`make check`; CPU = user + system of the process, from /usr/bin/time). The machine was shared
(load average 12-21 on 8 cores) during every run, which moves wall time far more than CPU time.

| run (tt, 31 cells) | table points | CPU s | points / CPU s |
|---|---|---|---|
| before: old characteriser, 5 x 5 | 2 200 | 535 | 4.1 |
| after, on the same 5 x 5 points (`-index`) | 2 200 | 182 | 12.1 (2.9 x) |
| after, the new 7 x 7 tables up to max_capacitance (three runs) | 4 312 | 338-391 | 11.0-12.7 (2.7-3.1 x) |

Last run, all corners (run of 2026-12-16, commit d63719d; `make -j2` of the three libraries, cells built): 10 min 51 s wall, tt 338,
ss 367, ff 368 CPU s (12.7, 11.8, 11.7 points per CPU s); the old characteriser's reports/char.md
gave 465 / 642 / 463 s (wall, 5 x 5) and 535 CPU s at tt in the rerun here. The 7 x 7 points cost
more each than the old 5 x 5 ones (loads up to max_capacitance: 1.5 ns output edges, long
windows). The target of 3 x per point is met only in the best run: 2.9 x on the same points,
2.7-3.1 x on the new tables across three runs on the shared machine; the rest of the per-point
cost is ngspice's matrix work (about 360-430 time points per point against 1 220+ before, each
costlier at the tighter reltol). `make -j2 build/lib/octim_sc18__tt_025C_1v80.lib` (cells built)
took 5 min 8 s wall and 381 CPU s in the first run after the change; the old characteriser's
535 CPU s were measured with xargs -P2 (its `make` run was disturbed by an edit), so its wall
time is not comparable.

Determinism (run of 2026-12-16, commit 2f23871; the libm part: run of 2026-12-16, commit 474a11b):
Magic writes the parasitic capacitors in an order that changes between
extractions, which moved the adaptive runs' results in the 5th decimal (enough to fail the
committed-equals-regenerated check). `bench_netlist` now writes every netlist copy in a canonical
order (R/C nodes sorted, elements sorted, R/C renamed): two extractions of clkbuf_16 in different
orders give the same netlist copy and the same Liberty group, byte for byte. Magic's values themselves also move in
their last printed digit (0.0561525f / 0.0561524f on mux4tg_1), which moved one internal-power
entry by 1.1 %; the copy keeps 3 significant digits of every R and C, and two extractions of
mux4tg_1 then give the same Liberty group byte for byte. Across machines one more input moved:
glibc's libm picks FMA/AVX2 code for exp/log/pow where the CPU has it, and its last bit differs
from the baseline code's; with those features hidden from glibc, 63 of the 192 cell-corner groups
changed in the 4th digit (e.g. mux4tg_1 internal power -0.03278 / -0.03290 pJ, the pair once put
down to "run-to-run" noise in checks/views/lib_equal.tcl). bench.tcl pins the baseline variant for
every ngspice it starts (`bench_libm_baseline`); char/libm_check.sh checks it in `make check`.

## Glitch-free muxes (`clkmux.tcl`, `clkmux_bench.tcl`, `verify_clkmux.tcl`)

Figures in this section: run of 2026-12-17, commit 0a26376.

The clkmux2gf cells (spec `kind clkmux`; `char.tcl` hands them to `clkmux.tcl`) get the same tables
as every cell: CLK0->CLK (`when` !SEL) and CLK1->CLK (`when` SEL), 7 x 7 over `char_slews` and
`char_loads` up to CLK's max_capacitance (where the slower output edge reaches `char_maxtran` at the
middle slew), delay, transition and internal power per output edge, max_transition on the inputs.
Once a switch has completed, the selected clock reaches CLK through the AOI22 and the output stage:
a combinational path. What it costs to reach that state is the synchronisers, so the table bench
(`clkmux_bench.tcl`, `cmt_*`) reaches it once per transient and then measures many points in it: one
ngspice process in pipe mode, RESET_B low at the operating point (every stage clear), released, one
preamble pulse of the selected clock (stage 1 on its rise, stage 2 on its fall: the side is open),
then one pulse per (slew, load) point; the load is one of eight capacitors on CLK behind switches
that change between pulses while CLK and every capacitor sit at 0 V. Per arc: a probe transient (the
middle slew at the spec's load c1, 4 x c1 and 20 x c1, each at both levels of the unselected clock:
windows, max_capacitance by char.tcl's secant, the level that makes each output edge slower, the
unselected clock's edge energies, SEL's and RESET_B's pin charges) and two table transients (the
loads below 20 fF, then the rest). The unselected clock's level moves the AOI's pull-up stack:
clkmux2gf_1 tt, CLK0->CLK rise 6 / 4 / 1 % slower with CLK1 low at c1 / 4 c1 / 20 c1, fall 10 / 8 / 4 %
slower with CLK1 high; CLK1->CLK rise within 0.6 %, fall 12 % slower with CLK0 high. Each table
entry is the slower level (the unselected clock changes level in a 0.5 ns gap before the input
edge where the two edges of a point want different levels: CLK0->CLK). Pin capacitances: the
clocks' as char.tcl's (mean input charge over the table points), SEL's and RESET_B's from their
edges while RESET_B holds the stages.

Step control, measured against a 2 ps step bound and against the same bench with chgtol 1e-16
everywhere: trtol 2 and no step bound (the step follows every node's edges) is within 2.5 % at
loads of 20 fF and up, but ngspice's chgtol (1e-14 C, the charge below which truncation error is
not weighed) is above CLK's charge at small loads, where the output edge got too few steps:
transitions 9-12 % off at 1 fF (clkmux2gf_1), 27 % at 0.5 fF, 28-53 % on clkmux2gf_4 at 0.5 fF.
Loads below 20 fF run with trtol 3 and chgtol 1e-15 (1.5-1.7 x the iterations there). Result on
clkmux2gf_1 tt against chgtol 1e-16: delays within 0.7 %, transitions within 2.6 % (the 0.5 fF
column), rise power within 1 %, fall power within 4.1 % (an entry of -0.032 pJ at 70 fF, 0.0013 pJ).

Validation: at the old running bench's point (10 / 7.3 ns clocks, 100 ps ramps, 5 fF x drive, the
worst of six edges) the tables read as STA does give its scalars within 1.5 % (delays) and 4.7 %
(transitions) at all nine cell-corners, and its energy per output period with both clocks running
within 0.7 % (tt, and ss clkmux2gf_1). The 24 rows of ../shared/cases/c-gf-load (4x the rated
load, tt and ss, both clocks running) lie within 6.5 % of what OpenSTA reads from the tables
(checks/points, `make check`), the largest on cell_fall (the tables above the rows there).
`verify_clkmux.tcl` (the re-simulation in `make check`) runs both arcs at a slew and a load between
the indices with both clocks running (`cmt_clocks`: the other clock's period 1.37 x, four output
pulses after the side opened, the slowest of them), each figure within 10 % of the tables'
bilinear interpolation: all nine pass, the largest difference +5.5 % (clkmux2gf_1 tt CLK0->CLK
fall_transition at 0.088 ns, 6.7 fF: 0.0804 ns simulated, 0.0762 ns in the table, 0.0764 ns from
the table bench at that very point: with both clocks running the falling edges come out slower
than the held slower level gives); an edge of the unselected clock 0.05-1 ns before the input
edge makes no figure slower (held-level bench, the same point; the rise up to 2 % faster at
0.05 ns).

CPU (user + system, the same machine load for old and new, run side by side): clkmux2gf_1 tt char
70.9 -> 104.8 s and re-simulation 60.3 -> 14.0 s; clkmux2gf_16 ss char 74.4 -> 120.2 s and
re-simulation 64.8 -> 21.3 s: the characterisation costs ~1.5 x the old scalar run, char and
re-simulation together 0.91 / 1.02 x. All nine by `make -j3` on the shared machine (load 8-19):
char 133-195 s each, 1 400 s in all, re-simulation 18-34 s, 216 s in all; the main build's run
before (its own load) took 752 s and 733 s. Where the iterations go (clkmux2gf_1 tt, ~74 000): each
edge of the selected clock, which also clocks its side's two synchroniser flops (~230-270
iterations an edge), each level change of the unselected clock (~120-200), the probe (~7 700).

## Validation against the kit (`vs_kit.tcl`, reports/char_vs_kit.md)

`char.tcl`, unchanged, on the kit's clkinv_1, clkbuf_4, clkbuf_16, buf_1, mux2_1, mux2i_1, mux4_1
extracted in build/kit like our cells (`kit_extract.tcl`), at the kit's own indices
(`kit_index.tcl`; specs in tests/cases/char_kit), at tt, ss and ff, against
sky130_fd_sc_hd__{tt_025C_1v80,ss_100C_1v60,ff_n40C_1v95}.lib, every entry. The kit splits an
output edge's internal energy between the arc and the related input pin's own internal_power;
the comparison adds the two. See the report for the figures and the unmet list for the misses.

Where the difference comes from (reports/char_vs_kit.md, "Where the difference comes from"): the small
cells (clkinv_1, buf_1, clkbuf_4) run once more at tt on the kit's own transistor netlist
(`kit_netlist.tcl sch`, from sky130_fd_sc_hd.spice) and on the C-only extraction (`kit_netlist.tcl c`);
the report reads from the tables each netlist's drive per output edge (delay slope against the load
at the largest loads) and the input threshold the slowest-slew delays imply, and gives the current
figures. What they showed in the run of 2026-12-16, commit 78dc8c4 (about 10 CPU s then): the conventions (thresholds, 20-80 % slews, ramp of slew / 0.6), the indices and our fast settings
(within 0.5 % of `-ref 1` on the kit cells) are not the cause; the open_pdks models (continuous and the
original micro-binned ones alike) give clkinv_1, buf_1, mux2_1 and mux4_1 a pull-up 17-36 % weaker
relative to the pull-down than the kit's Liberty implies (clkinv_1's threshold 0.844 V against 0.895 V:
the 1.5 ns-slew delays), and their ss/ff corners sit elsewhere than the kit's (transistor-only pull-up of
clkinv_1 +1 % at ss, +15 % at tt, +32 % at ff against the kit's: ff is the worst corner); the kit's netlists had more output resistance on the big buffers than
transistors alone and less than Magic's R+C on the small cells, whose single diffusion contacts
(585 ohm each in the kit's Magic tech) and diffusion put ~1.7 kohm in series with mux4_1's pull-up.
