# Cells

One folder per cell: `<name>.sch` (xschem, the truth), `<name>.tcl` (layout from the PCells and
the template, sizes read from the schematic), `<name>.v` (behavioural model, power pins under
`USE_POWER_PINS`), `spec.tcl` (function, drive, rated load, the test it gets). The Makefile finds
every `cells/octim_sc18__*` folder; adding a cell needs no other edit. `draw_schematics.tcl` says
how the schematics and models of the row cells were drawn.

## Clock-tree sizing rule (clkinv, clkbuf)

Figures in this section: the schematics (cells/*/*.sch, drawn by
cells/draw_schematics.tcl) and spec.tcl of the cells.<!-- facts: cells/*/*.sch cells/*/spec.tcl cells/draw_schematics.tcl -->

- Clock unit: nfet_01v8 Wn = 0.42 um, pfet_01v8 Wp = 1.00 um, L = 0.15 um (Wp/Wn = 2.38). A
  stage of u units is drawn as the fewest fingers (1, or an even number so the drains lie inside)
  whose pfet stays within 2.0 um (`units` in draw_schematics.tcl).
- clkinv_k = k units: drive 1 one finger (0.42, 1.0); drive 4, 8, 16 nf 2, 4, 8 of (0.84, 2.0).
- clkbuf_k = max(1, 3k/16) units into max(1, 3k/4) units: clkbuf_16 is 3 units (2 x 0.63/1.5)
  into 12 units (6 x 0.84/2.0), clkbuf_8 1.5 into 6, clkbuf_4 1 into 3, clkbuf_1 1 into 1.
- Rated load = 5 fF x k.
- The former unit (0.55, 1.20; first buffer stage at k/4 of the output) is still the output stage
  of mux2tg_4/8/16 and of the mux2gdi cells (`clk` in draw_schematics.tcl).

## Row infrastructure

Figures in this section: the schematics, spec.tcl and layouts of the cells.<!-- facts: cells/*/*.sch cells/*/spec.tcl cells/*/*.tcl lib/octim_sc18.lef template/template.tcl -->

- `tap_1` (2 sites: its tap diffusions keep diff/tap.3 to any neighbour): a p+ tap to VGND and an
  n+ tap in the nwell to VPWR; pins VPWR, VGND only (its wells are the rails).
- `fill_1/2/4/8`: rails, li1 stripes and wells only.
- `tiehi_1`, `tielo_1`: a cross-coupled nfet/pfet pair, each drain on the other's gate, so the
  output reaches its rail through a transistor (tiehi: pfet 1.2 um, tielo: nfet 0.55 um; within
  50 mV of the rail with a 10 uA load at tt and ss).

## Clock muxes (drives 1, 4, 8, 16)

Figures in this section: the schematics and spec.tcl of the cells, unless a paragraph names its run.<!-- facts: cells/*/*.sch cells/*/spec.tcl cells/draw_schematics.tcl checks/sim/gdi_window.tcl -->

Every mux has its front end at drive-independent, small sizes (low select and data capacitance);
only the output stage grows with the drive (the clock-inverter rule above).

- `mux2tg_k`: select inverter (0.42/0.42), a transmission-gate pair at minimum width (0.42/0.42)
  onto node m, then a two-inverter buffer (X = S ? A1 : A0): drive 1 n 0.42 / p 0.6 into
  n 0.42 / p 1.0, drive 4/8/16 the former clkinv_1 (0.55/1.2) into the clock inverter of the
  drive (0.55/1.2 units). Layout: the TG pair has its select
  contacts moved sideways (PCell `gate_at`) so each select has all its contacts on one side; A0
  crosses the pair in li1, A1 in met2.
- `mux4tg_k` (name kept; no transmission gate left since the rework below): one level of four
  clocked inverters onto m, each a stack of three minimum devices (0.42/0.42) from its rail: the
  S0 enable, the S1 enable, the data gate next to m; select inverters for S0 and S1 (no decoder:
  the two enables in series decode); then the output inverters of mux2ci_k. Layout: two
  `ci3_pair`s (A2/A3, A0/A1) sharing their output columns, the output stages between them so m
  stays short; the selects ride met2 tracks (S1 on both sides of the S1 inverter, one track
  over the n row).
- `mux2ci_k`: two clocked inverters at minimum width (n and p 0.42), enable gates at the rails and
  data gates next to the shared output column m, then the output inverters (X = !m): drive 1 one
  inverter n 0.42 / p 0.8; drive 4/8/16 a taper of 1 unit, 1/2/3.5 units and clkbuf_k's output
  stage (drive 16: the first two skewed, see the rework below). Layout `ci_pair`: A0's contact in
  the channel (its li1 pad extended left by pin_room so a router reaches it), A1's below the n
  row (its n and p gates joined by poly across the channel).
- `mux2gdi_k`: the two-transistor GDI cell of the reference (G = S, P = A0, N = A1, bodies on
  the rails), then a swing-restoring inverter and the output inverter; above drive 4 an extra
  unit and k/4 inverter taper up to the output (measured: with a restoring inverter scaled to
  the output stage, mux2gdi_16 failed its ss functional test, the pass node loaded too much).
  Device choices, measured on the extracted cell (checks/sim/gdi_window.tcl, 2 ns half period);
  the window and trip point below are the ones each spec.tcl states, and `make check` measures
  them in every run (the `swing` result lines give the measured values, which must lie within
  30 mV of spec.tcl's, with the trip point inside the window by spec.tcl's margin, 0.10 V):
  - pass pair nfet_01v8_lvt + pfet_01v8_lvt, L 0.35 um (the pfet_01v8_lvt minimum; the nfet
    takes the same L so the pair shares one gate column), W 0.65 um: window 0.48-1.18 V at tt,
    0.49-1.00 V at ss, 0.47-1.31 V at ff (the low-Vt devices are where the threshold drop lies);
  - restoring inverter nfet_01v8 0.84 um + pfet_01v8_hvt 1.26 um: trip point 0.79 V (tt),
    0.73 V (ss), 0.83 V (ff); the high-Vt pfet cuts the current the reduced high level
    (1.18 / 1.00 V) would otherwise leave flowing through it.

Comparison with the kit (run of 2026-12-16, commit 2088c84; reports/compare_kit.md has the current
figures), same bench, tt, 10 fF, read off C-only extractions before the R+C netlists: select Cin
target met by mux2gdi_1, data Cin by mux2ci_1 (1.42 fF); internal energy with S static is not met
by any style (closest mux2tg_1, 17.5 fJ); the delay and drive-16 energy/delay targets are met
(see the energy rework below for E = E_int + E_drv).

## Simulation netlists: R+C

Figures in this section: the run of 2026-12-16, commit 18d653b (the effect of R: the run of
2026-12-16, commit faa8979), where a paragraph names no source; `make check` does not remake them.

`cells/build.tcl` writes two netlists per cell (and `char/kit_extract.tcl` the same two for each
kit cell copied to build/kit/), through `extract_pex` in pcells/magic_util.tcl:

- `<cell>_c.spice`: Magic C-only extraction (area, fringe and coupling C, no R). Kept as the
  reference for the capacitance, read by no check (`OCTIM_NETLIST=c` points a bench at it by hand).
- `<cell>_pex.spice`: the R+C netlist every bench reads (functional sims, GDI swing,
  characterisation, re-simulation, kit comparison; `sim_netlist` in char/bench.tcl is the one
  place that names it). Resistors from Magic's `extresist` (li1, met1, met2, poly, diffusion,
  contacts and vias, every net; `extresist all` needs `select top cell` first, otherwise it says
  "Couldn't find def corresponding to box" and writes no resistor); device terminals sit on their own sub-nodes (`<net>.t<k>`).
  Magic's raw R+C netlist (build/cells/<cell>/rc/<cell>_raw.spice) is not used as it is: it keeps
  each resistive net's lumped substrate C and adds extresist's node C on top (mux2tg_1: S 2.47 fF
  against 1.77 fF C-only, VNB 13.9 against 5.9 fF) and drops the coupling C of the unlabelled
  internal nets. pcells/rcnet.tcl keeps its devices and resistors and takes every capacitor of the
  C-only netlist, split over the sub-nodes of one plate's net in proportion to extresist's node C,
  the other plate on the nearest sub-node of the other net. Each net's total C equals the C-only
  netlist's.
- Merging, chosen by measurement: resistors below 5 ohm are shorted and capacitor pieces below
  0.05 fF stay on the net's main sub-node. Against the unmerged netlist (characterised at tt) the
  delay tables move by at most 0.7 % (clkbuf_16; mux2tg_1 0.1 %), the transition tables by at most
  2.2 %, and ngspice runs 3 times faster (clkbuf_16 69 -> 23 s, mux2tg_1 113 -> 38 s). Left
  unmerged, the many sub-0.01 fF pieces made mux4tg_16's comparison bench 7 times slower.
- Effect of R (the Liberty tables at tt, R+C against C-only, every entry): delay +9..+27 %
  (median +17 %) for clkbuf_16, +5..+14 % (median +9.5 %) for mux2tg_1, +3..+12 % (median +7 %)
  for mux2gdi_1, +7..+15 % (median +12 %) for mux4tg_16; per-cell medians +7..+28 % over the
  library, the largest on clkinv_16 (+28 %; its fastest entry 20 -> 33 ps, +61 %: gate poly and
  output R of eight fingers). Transitions +4..+41 % (medians +10..+31 %). ss moves a little less
  (clkbuf_16 median +14 %), ff more (+20 %). Characterisation time: clkbuf_16 20 -> 23 s, mux2tg_1 33 -> 38 s,
  mux4tg_16 168 -> 236 s (one ngspice process each, shared machine).
- Checks (checks/rc/, `make check`): per cell with devices and per extracted kit cell, every<!-- facts: checks/rc/rc_check.tcl -->
  net's total C in the R+C netlist within 2 % of the C-only netlist (`rc_cap`, a FAIL names the
  net and both values), at least one resistor on every signal net with two or more contacts and
  the same devices in both (`rc_res`). Mutants: all R removed (must fail `rc_res`), one net's C
  doubled (must fail `rc_cap` naming it), on clkbuf_4, mux2tg_1, mux2gdi_1.

## Sequential cells (dffr_1, dffnr_1, dff_1, dlatn_1, icg_1, icg_4)

Figures in this section: the run of 2026-12-16, commit 813ab5a, where a paragraph names no other
source (not remade by `make check`; the sequential characteriser's reports/seq_vs_kit.md has the
current figures).

Drawn by `cells/draw_seq_schematics.tcl` (schematics and Verilog models with state), laid out by
the placer/router of `pcells/sc_seq.tcl` from a per-cell plan (the cell's .tcl), tested by
`checks/sim/seqsim.tcl` (checks/seq/seq.mk: every input edge at tt, ss and ff on the R+C
netlist against the Verilog model run by iverilog over the same stimulus; a falling-edge netlist
offered as the rising-edge flop must fail).

- Clock load: the clock pin drives one minimum inverter (n/p 0.42 um, pfet_01v8); a second<!-- facts: cells/*/*.sch cells/draw_seq_schematics.tcl -->
  minimum inverter makes the other phase. Each latch has one clocked transmission gate (two per
  flip-flop), its state held by a weak keeper: a minimum inverter whose sources reach the rails
  through always-on long devices (nfet L 2 um, gate VPWR; pfet L 1 um, gate VGND), so the keeper
  loads its input with two minimum gates only (a long-gate keeper loaded the slave too much: see
  the measurements below).
- Reset (dffr, dffnr): NAND(D, RESET_B) in front of the master, a pull-up of the master node,
  NAND(s, RESET_B) as the slave's forward gate: while RESET_B is low no node fights another.
- Spec keys for the characteriser: `kind seq`, `seq` (ff, latch, icg), `clock`, `edge` (for a
  latch or clock gate: the edge that closes its latch), `data`, `reset` (or none), `liberty` (the
  ff/latch group in Liberty terms, `out {pin function}`, `icg latch_posedge`). `char/char.tcl`
  hands kind seq to `char/seq.tcl`, which for now writes the logic only (ff/latch/statetable,
  clock flags, functions, area; no timing, power or capacitance: that is the sequential
  characteriser's job). Yosys `dfflibmap` maps rising, rising-with-reset and falling-with-reset
  flops onto dff_1, dffr_1, dffnr_1 with it.
- Layout: one n row over one p row (the 6.12 um<!-- = in template/template.tcl --> row's second tier is not used), met2 tracks
  above and below, short nets in the channel between the rows; cells are wide (dffr_1 23.46 um<!-- = in lib/octim_sc18.lef -->,
  143.6 um2<!-- = lib tt dffr_1 - area --> in the Liberty; the kit's dfrtp_1 is a sixth of that).

Measured in the run of 2026-12-16, commit 813ab5a (a quick bench, not a check: tt, 10 ns clock, 50 ps edges, 5 fF on the output, C-extracted
ours and the kit's, data input static): CLK capacitance, VPWR energy per clock period, clock->Q.

| cell | CLK Cin fF | kit | ratio | E/period fJ (D=0 / D=1) | kit | ratio | clk->Q r/f ps | kit |
|---|---|---|---|---|---|---|---|---|
| dffr_1 / dfrtp_1 | 1.496 | 2.070 | 0.72 | 32.30 / 32.81 | 43.23 / 43.21 | 0.75 / 0.76 | 339 / 366 | 350 / 388 |
| dffnr_1 / dfrtn_1 | 1.502 | 2.059 | 0.73 | 33.09 / 33.12 | 43.13 / 43.15 | 0.77 / 0.77 | 408 / 354 | 438 / 364 |
| dff_1 / dfxtp_1 | 1.506 | 2.036 | 0.74 | 31.60 / 32.10 | 42.15 / 42.15 | 0.75 / 0.76 | 314 / 316 | 316 / 318 |
| dlatn_1 / dlxtn_1 | 1.501 | 1.984 | 0.76 | 22.48 / 21.96 | 28.43 / 28.64 | 0.79 / 0.77 | 272 / 313 | 429 / 280 |
| icg_1 / dlclkp_1 | 2.936 | 4.329 | 0.68 | 21.37 / 64.89 | 26.44 / 65.01 | 0.81 / 1.00 | 132 (rise) | 138 |
| icg_4 / dlclkp_4 | 3.724 | 5.058 | 0.74 | 21.39 / 102.80 | 27.71 / 102.55 | 0.77 / 1.00 | 106 (rise) | 138 |

The first version's long-gate keeper (run of 2026-12-16, commit 509d5c8) loaded the slave so much
that clock->Q rise was 1.1 ns. Missed at this bench (run of 2026-12-16, commit 813ab5a; issue 13 targets: CLK Cin and clock energy with D static <= 0.8x the kit's
at no worse clock->Q): dlatn_1 clock->Q fall (+33 ps; a 0.84 um gate pfet gave +17 ps but 0.815x energy; its rising
write passes the pfet, which opens on the second gate inverter); icg_1 energy with
GATE=0 (0.81) and with GATE=1 (1.00: the output stage switching its load dominates); icg_4 energy
with GATE=1 (1.00).
The rows seq_clk_cin and seq_clk_energy of checks/targets.tcl are measured by the sequential
characteriser's report.

## Data cells (inv, buf, nand2, nor2, and2, or2, aoi21, oai21, xor2, xnor2): sizing rule

Data cells are small: they drive a few gate inputs and short wires, and OpenROAD's resizer picks
among the drives. They carry no clock attributes in the Liberty (kind `inv`, `buf`, `logic` in
spec.tcl; only `clkinv`/`clkbuf` get `is_clock_cell`), so repair_design may use `buf_k`.

Figures in this section: the schematics and spec.tcl of the cells, cells/draw_schematics.tcl,
pcells/sc_logic.tcl and the template.<!-- facts: cells/*/*.sch cells/*/spec.tcl cells/draw_schematics.tcl pcells/sc_logic.tcl template/template.tcl -->

- Unit data inverter: nfet_01v8 Wn = 0.52 um, pfet_01v8 Wp = 0.84 um, L = 0.15 um (Wp/Wn = 1.6:
  a smaller p than the clock rule's 2.38, data edges need not be balanced).
- Drive k: fingers of at most two units (nf = ceil(k/2), W = unit x k / nf): inv_2 is one finger of
  1.04/1.68, inv_4 two fingers of it. The tall row (nmos zone 2.1 um<!-- = tcl template/template.tcl {lassign [dict get [octim_template] nmos_zone] a b; expr {$b - $a}} -->, pmos zone 2.4 um<!-- = tcl template/template.tcl {lassign [dict get [octim_template] pmos_zone] a b; expr {$b - $a}} -->) holds a
  double-width finger, which is narrower than two fingers.
- buf_k = inverter of drive max(1, k/4) into the inverter of drive k (as the clock buffers); buf_1
  and buf_2 are drawn by the logic generator (two single-finger stages), buf_4/8 and inv_k by the
  clock cells' inverter/buffer procs (their fingers).
- Gates: a device in a series stack of two takes 1.25 units (nand2 n 0.65, nor2 p 1.05); every
  device of one network takes the width of its widest (one shared diffusion per row), so aoi21 and
  oai21 are n 0.65 / p 1.05 throughout. Drive 2 doubles every width (one finger each).
- and2 / or2 = nand2_1 / nor2_1 into inv_1; xor2 = AOI21(A, B, NOR2(A, B)), xnor2 = OAI21(A, B,
  NAND2(A, B)): ten transistors each.
- Rated load = 5 fF x drive, as the clock cells.

Layout (pcells/sc_logic.tcl, `octim::lg::gate`): one row of shared diffusion per stage, devices in
the order the cell's .tcl names them, every size and net read from the schematic. Each input's poly
crosses both rows; its contact lies in the channel on the met1 track at y 2.89 (contacts spread 70
nm per step from the middle gate so neighbours keep li.3 and poly.2: at most three gates per stage).
Rail columns strap in li1 to the rails; the stage output joins its columns in met1 on the rows'
middles to an li1 spine right of the stage (the output pin, or reached in li1 by the next stage's
first gate bar; a last stage whose output is only its last column joins its two straps with a met1
column instead, the n strap being the pin); a parallel node (aoi21's p1) runs in met1 on a lane
beyond its diffusion; an input used by two stages (xor2, xnor2) joins its gates on a met2 track. Two
tiers of devices per well (stages stacked inside the tall row instead of side by side) were not
tried: left open.

## Antenna diode and decoupling cells

Figures in this section: the cells' folders (schematic, layout script, spec.tcl).<!-- facts: cells/octim_sc18__diode_1/* cells/octim_sc18__decap_4/* cells/octim_sc18__decap_8/* -->

- `diode_1` (2 sites, LEF CLASS CORE ANTENNACELL): an n+ diode in the p-well (sky130_fd_pr
  diode_pw2nd_05v5, 0.50 x 0.87 um, the kit's diode_2 area) under pin DIODE (li1).
  Its Liberty has the input pin only (capacitance, leakage per state), as the kit's diode_2.
  Checked: at least 1 uA when DIODE is 0.8 V below VGND, at most 1 nA when DIODE is at VPWR.
- `decap_4`, `decap_8` (LEF CLASS CORE SPACER, as the kit's decap cells): nfet 1.4 x 1.0 um with
  its gate on VPWR and pfet 1.6 x 1.0 um with its gate on VGND, one pair per 4 sites; each gate's
  contact lies beyond its diffusion and reaches the opposite rail through a met1 column. Checked:
  VPWR-VGND capacitance at 1 MHz at least 5 fF per um2 of gate.

## Inverting mux (mux2i, drives 1, 4, 8, 16)

`mux2i_k`: Y = !(S ? A1 : A0). Layout procs in pcells/sc_mux2i.tcl, schematic from
cells/draw_schematics.tcl.

Figures in this section: the run of 2026-12-16, commit a6b9eb2, where a paragraph names no other
source (the sweeps and measurements are not remade by `make check`; reports/compare_kit.md has the
current figures).

- Core (all of mux2i_1, 6 sites = 2.76 x 6.12 = 16.89 um2<!-- = lib tt mux2i_1 - area -->): two clocked inverters straight onto Y,<!-- facts: lib/octim_sc18.lef pcells/sc_mux2i.tcl template/template.tcl -->
  data devices next to Y, enables at the rails, and the select inverter, on one n strip and one p
  strip of five gates sharing diffusion (VGND/VPWR -[en]- -[A0]- Y -[A1]- -[en]- VGND/VPWR -[S]- sb).
  A0, A1 and the select inverter's gate are straight poly; the two enable gates are split (n on sb,
  p on S and the reverse). The n strip sits 0.54 um below the template's n row, so the channel
  holds two rows of gate contacts; S runs in met1 down the left edge and under the n strip to a
  poly bar joining its two n gates, sb in met1 (row B) and met2 (along the n strip).
- Sizes: every nfet 0.42 um; every pfet 0.77 um pfet_01v8 (one width for the whole p strip: a
  width step at a shared column lies under the neighbouring gate, Magic poly.11). The width was
  chosen by a sweep on the extracted cell (pfet width only, tt, 10 fF): 0.84 um gave data Cin 2.07
  fF (over the 2.0 fF target) and rise slew 385 ps; 0.70 um 1.91 fF and 453 ps; 0.77 um meets both
  (1.99 fF, 414 ps in reports/compare_kit.md).
- Measured (tt, 10 fF, reports/compare_kit.md of that run): E = E_int + E_drv = 10.3 + 6.4 = 16.7 fJ against the
  kit mux2i_1's 20.0 (0.83x); delays 203 / 144 ps (rise / fall; kit mux2_1 194 / 321 sorted, kit
  mux2i_1 216 / 101); select Cin 4.5-4.8 fF. Duty-cycle distortion at its rated 5 fF: 24.8 % at tt
  (the stacked pfets rise slower than the stacked minimum nfets fall; balancing it needs a slower
  fall, i.e. longer enable nfets, which do not fit in 6 sites).
- Drives 4, 8, 16: the same core (its output m), then an even number of inverters (Y keeps its
  polarity), sized on the extracted core with the rated load for balanced edges and for the least E
  at 50 fF: 4: (0.42/0.55) -> 2 x (0.55/1.2); 8: (0.55/0.84) -> 4 x (0.55/1.2); 16: (0.42/0.55) ->
  2 x (0.42/0.84) -> 4 x (0.42/1.0) -> 10 x (0.55/1.1). The first draw (core -> clkinv max(1,k/4)
  -> clkinv_k) was slower to rise than to fall (DCD 16.9 / 18.5 / 25.1 % at drives 4 / 8 / 16, E of
  mux2i_16 259 fJ at 50 fF); the tapers give 5.8 / 0.4 / 1.1 % and mux2i_16 219.3 fJ at 50 fF
  (kit mux2i_1 -> clkbuf_16: 229.7 fJ; kit mux2_1 -> clkbuf_16: 240.0), delays 323 / 321 ps
  against the kit cascade's 387 / 256, slews 77.5 / 59.6 ps (kit mux2_1 -> clkbuf_16: 79.5 / 64.1).
  With 10 x (0.55/1.0) last the extracted cell gave 213.8 fJ but a rise slew of 82.8 ps, over the
  cascade's; the wider pfets buy it back for 5.5 fJ. E misses the 195 fJ drive-16 target: the
  pre-layout model of this taper said 190 fJ, the extracted wiring adds about 30 fJ.

## Energy rework (issue 12)

Figures in this section and its subsections: the run of 2026-12-16, commit b1d4a97, on the
C-only extractions of that time (not remade by `make check`; reports/compare_kit.md has the
current figures, on the R+C netlists).

Measured with the compare bench (checks/sim/compare.tcl, compare_arc.tcl: tt 1.80 V 25 C, 4 ns
period, Magic C-extractions of ours and the kit's cells made the same way); E = E_int + E_drv per
period, E_int = E_VPWR - C_load VDD^2, E_drv = the clocked pin's driver (VDD x charge into the
pin). Delays rise / fall (output edge), slew 10-90 %. "Before" is the previous commit's cells
through the same bench. Area from the LEF.

### clkinv, clkbuf (the clock unit n 0.42 / p 1.0, see the sizing rule above)

Waste: the buffers' first stage at k/4 of the output and an output stage faster than the kit's
(clkbuf_16 103/118 ps against 132/157 ps); the inverters' 0.55/1.2 unit, whose Wp/Wn 2.2 left the
rise 13 % slower than the fall. Change: the 0.42/1.0 unit, clkbuf_k = 3k/16 units into 3k/4
units (the study's 3x into 12x for clkbuf_16).

| cell, load | E before | E after | tpd r/f before | tpd r/f after | slew r/f after | DCD before / after | width um before / after |
|---|---|---|---|---|---|---|---|
| clkbuf_16, 50 fF | 243.2 | 153.1 | 102.8/117.7 | 121.2/130.6 | 73.2/61.8 | 13.5 / 7.5 % | 5.98 / 5.52 |
| clkbuf_16, 80 fF (rated) | 246.9 | 155.7 | 112.6/127.3 | 136.2/145.2 | 100.7/82.8 | 12.3 / 6.4 % | |
| clkbuf_8, 40 fF | 126.8 | 81.8 | 115.3/130.5 | 141.2/152.5 | 102.7/88.2 | 12.4 / 7.7 % | 4.14 / 4.14 |
| clkbuf_4, 20 fF | 64.6 | 44.8 | 123.1/132.1 | 129.7/137.8 | 99.5/83.9 | 7.1 / 6.1 % | 3.22 / 3.22 |
| clkbuf_1, 5 fF | 30.2 | 25.3 | 87.1/91.8 | 94.3/99.4 | 80.2/65.8 | 5.3 / 5.3 % | 2.76 / 2.76 |
| clkinv_16, 80 fF | 195.6 | 161.9 | 55.2/48.3 | 59.6/55.3 | 76.9/57.7 | 13.3 / 7.5 % | 4.60 / 4.60 |
| clkinv_8, 40 fF | 97.8 | 81.0 | 55.2/48.3 | 59.6/55.3 | 76.9/57.7 | 13.3 / 7.5 % | 2.76 / 2.76 |
| clkinv_4, 20 fF | 48.9 | 40.4 | 55.2/48.2 | 59.6/55.3 | 77.0/57.7 | 13.5 / 7.5 % | 1.84 / 1.84 |
| clkinv_1, 5 fF | 14.7 | 12.3 | 57.7/53.3 | 62.4/60.0 | 83.6/65.6 | 7.9 / 3.9 % | 1.38 / 1.38 |

clkbuf_16 at 50 fF against the kit's clkbuf_16 (E 214.0, 132.0/156.6 ps, slew 77.1/63.1 ps): E
153.1 fJ (target <= 165 met), delay and slew within the kit's; at ss 169.3/175.1 ps, slew
100.5/90.6 ps against the kit's 202.8/224.7, 112.9/98.7. Input capacitance 9.59 -> 6.07 fF.

### mux2ci (the best non-inverting mux2; the drive-16 edge)

Waste: data gates next to the rails and enables next to m, pfets 0.64, two output columns joined
in met2, and at drive 16 a minimum core driving the 16x inverter directly (fall 0.90 ns at 50 fF).
Change: enables at the rails and data gates next to the output (the inner nodes switch with the
select only), every core device 0.42, one output column shared by both clocked inverters
(`ci_pair`); drive 1 ends in one inverter n 0.42 / p 0.8 (p 0.65 gave 22.9 fJ but a 210 ps rise
slew, above mux2_1's 184); drive 4/8/16 a taper 1 unit -> 1/2/3.5 units -> clkbuf_k's output
stage, at drive 16 the first two stages skewed (n 0.6 / p 0.7, 2 x n 0.63 / p 2.2) so the output
fall, which follows m's slow rise through the pfet pair, catches up with the rise.

| cell, load (tt) | E before | E after | A0->X r/f before | after | worst arc before / after | slew r/f before / after | width um before / after |
|---|---|---|---|---|---|---|---|
| mux2ci_1, 10 fF | 34.2 | 24.1 | 174.4/256.7 | 165.6/264.5 | 280.8 / 333.1 | 131.3/126.8 / 174.3/160.6 | 7.36 / 6.44 |
| mux2ci_16, 50 fF | 326.6 | 185.8 | 440.4/897.2 | 311.9/338.9 | 908.0 / 409.2 | 174.7/257.4 / 77.3/56.3 | 10.58 / 11.50 |
| mux2ci_4, 10 fF | 69.7 | 69.6 | 201.5/341.1 | 213.3/323.4 | 359.5 / 396.0 | 81.8/99.7 / 63.1/54.7 | 7.82 / 9.20 |

mux2ci_1 against mux2_1 (E 28.7; 191.1/314.8 on A0, S arcs 196.6/371.8 and 272.4/369.5, slew
184.4/143.0): E 24.1 fJ (target <= 25 met), every data and select edge no slower than mux2_1's at
tt (select arcs 165.1/284.1 and 260.7/333.1) and at ss (A0 248.0/413.7 against 298.1/532.1, worst
516.7 against 628.8), slew 174.3/160.6 ps, data Cin 1.48 fF. mux2ci_16 against mux2_1 ->
clkbuf_16 (E 240.0, 329.7/463.7, slew 79.5/64.0): E 185.8 fJ (target <= 195 met), delay and slew
within the cascade's at tt and at ss (467.3/503.2 against 524.5/764.1, slew 106.1/84.3 against
116.3/100.5). Drive 4 and 8 wider: the taper's stages; their energy barely moves.
Duty-cycle distortion at the rated load stays above 15 % at drive 1 (130.6/224.6 ps at 5 fF: the
pair's pfet stack is the slow edge; balancing it means pfets of about 0.84 and E above 25 fJ);
drive 16 at 80 fF 327/352 ps (7 %).

### mux4tg (name kept; now one level of clocked inverters)

Waste: two transmission-gate levels put 32 fJ per period on the data pin's driver (Cin 9.9 fF).
Change (cells above): four three-high clocked inverters (S0 enable, S1 enable, data next to m) onto
one node; data Cin 9.90 -> 1.49 fF. A first version (two clocked-inverter pairs into a TG pair on S1)
measured 37.1 fJ; the one-level form 35.3 fJ. The rest of E_int is the unselected inverters'
inner pfet nodes that follow m while their data pins sit at 0, and m's wiring; 32 fJ was not
reached.

| cell, load (tt) | E before | E after | A0->X r/f before | after | worst arc before / after (kit) | width um before / after |
|---|---|---|---|---|---|---|
| mux4tg_1, 10 fF | 54.2 | 35.3 | 257.1/201.5 | 259.1/467.4 | 331.9 / 633.3 (mux4_1 634.4) | 12.42 / 12.88 |
| mux4tg_16, 50 fF | 243.4 | 200.3 | 433.8/372.7 | 423.8/569.1 | 508.6 / 739.6 (cascade 792.2) | 15.18 / 17.94 |

At ss mux4tg_1's worst arc is 1004.5 ps against mux4_1's 1132.1; data Cin 1.49 fF.

### mux2tg_1 (buffer)

Waste: the clkinv_1 (0.55/1.2) behind the TG pair, charged through the TG by the data pin's
driver. Change: n 0.42 / p 0.6 into n 0.42 / p 1.0. E 40.2 -> 32.6 fJ (E_drv 18.1 -> 15.1),
A0 160.7/145.7 -> 160.5/171.3 ps, slew 119.6/90.6 -> 140.4/116.9 ps, every edge still within
mux2_1's; width unchanged (5.98 um). Drives 4/8/16 unchanged.

### Not reworked, and why

- Area of the drive-1 mux2s: met since, see "Drive-1 mux2 in 6 sites" below.
- GDI rise/fall balance: not changed (tried again with the 6-site layouts, see below). The pass pfet passes the low level slowly (A0 arc fall)
  and the pass nfet the high level (A1 arc rise); the same output edge is the fast one on one
  arc and the slow one on the other, so the restoring inverter's trip point only trades one arc
  against the other. Measured on mux2gdi_1 at 10 fF: as drawn A0 151.5/515.1, A1 233.5/151.7;
  restoring pfet_01v8 1.26 (for the hvt) A0 152.6/358.1, A1 244.0/136.9, E 43.2 fJ (more
  leakage through the reduced high level); with nfet 0.42 as well A0 169.3/306.1, A1 315.2/130.5.
  Wider pass devices (pfet 1.3) A0 136.4/413.3 at E 46.2 fJ.

## Glitch-free clock mux (`clkmux2gf_1`, `_4`, `_16`)

`octim_sc18__clkmux2gf_<k>` (pins CLK0, CLK1, SEL, RESET_B -> CLK; spec `kind clkmux`, `test clkmux`)
switches between two running clocks without a glitch, all in one cell. Schematics drawn by
cells/draw_clkmux_schematics.tcl from the flop structures of cells/draw_seq_schematics.tcl (only its
procs are evaluated); layouts by pcells/sc_clkmux.tcl on the sequential placer/router
(pcells/sc_seq.tcl); Verilog model = the machine the proof runs on (the three drives' models are
the same text but for the name, checked in make check).

Figures in this section: the cells' schematics, the LEF, checks/gf/gfsweep.tcl, pcells/sc_clkmux.tcl
and the template, where a figure names no other source.<!-- facts: cells/octim_sc18__clkmux2gf_*/*.sch cells/draw_clkmux_schematics.tcl lib/octim_sc18.lef checks/gf/gfsweep.tcl pcells/sc_clkmux.tcl template/template.tcl -->

- Per side k a two-stage synchroniser of the select in its own clock domain: stage 1 (s<k>a, a
  reset flop) on the side's **rising** edge, stage 2 (s<k>b, the side's enable) on its **falling**
  edge. Why: the enable then changes only while the side's clock is low, so the AND gate neither
  cuts a high phase short nor starts one in the middle (no clock-gate latch needed); the
  rising-edge stage gives the sampled select half a period to settle before stage 2 takes it.
- Cross-coupling: side k's stage 1 may set only while both stages of the other side are low (a
  NOR2 of the other side's stages feeds a NAND3 with the side's select term and RESET_B, the flop's
  input gate): one side is closed before the other opens.
- AOI22 (CLK0 & s0b | CLK1 & s1b, the clock nfets next to the rail, 0.64 / 1.26 um) and the
  output stage of the drive: drive 1 one inverter of the clock-inverter unit (0.55/1.20 um); drive 4
  clkbuf_4's output stage (2 x 0.63/1.5); drive 16 a taper unit -> 2 x 0.63/1.5 -> clkbuf_16's
  output stage (6 x 0.84/2.0), three inverters so CLK = !nb. RESET_B low clears the four stages
  (CLK low). Widths 116.38 / 116.38 / 122.82 um.
- Switch latency (checked by the sweep): the old clock gives at most 2 more output pulses after SEL
  changes; the new clock's first output pulse comes at most ceil((1.5 P_old + 0.5 ns) / P_new) + 2
  of its rising edges after the change (10 / 7.3 ns: 5 CLK1 cycles, 4 CLK0 cycles).
- One clock stopped: a side's stages change only on its own clock. Switching from a running clock
  to a stopped one closes the running side and then waits: CLK is held low (tested by every sweep,
  CLK1 stopped low). Switching from a stopped clock to a running one cannot complete (the stopped
  side cannot close): CLK stays as the stopped clock left it until RESET_B clears the stages (not
  tested). Use RESET_B to leave a stopped clock.
- Taps: the cell is wider than the tap pitch, so it carries its own substrate and well taps (plan
  item `g`: empty slots every 1.4 x lu_dist) and ties its wells to its rails: no VPB/VNB pins (like
  the tap cell). It needs two more met2 tracks over the p row and one over the n row than the
  flops (set in pcells/sc_clkmux.tcl only).
- Area: 4.5x<!-- = row reports/clkmux_gf.md "area (um2)" "ours / kit" --> the same function from kit cells (712<!-- = row reports/clkmux_gf.md "area (um2)" ours --> against 159 um2<!-- = row reports/clkmux_gf.md "area (um2)" "kit cells" --> at drive 1): the placer's one
  device pair per column and the own taps; the energy is what the cell wins (reports/clkmux_gf.md).
- Checks: formal proof and its mutant (checks/formal/formal.mk), switch sweep at tt/ss/ff and its
  mutant (checks/gf/gf.mk), DRC/LVS like every cell; figures in reports/clkmux_gf.md.
- In a block: wider than the tap pitch, so no grid position fits it between two tap cells;
  flow/platform/wide_cells.tcl places each such cell FIXED in its own row before tapcell, removes the
  grid taps it covers and puts a tap cell against each side (as its own DRC check has it).

## Drive-1 mux2 in 6 sites (issue 12, area <= 1.5 x mux2_1 = 16.9 um2)

Figures in this section and the next: the run of 2026-12-16, commit 1639f1b, where a paragraph
names no other (not remade by `make check`; reports/compare_kit.md has the current figures).

mux2tg_1, mux2ci_1 and mux2gdi_1 are 6 sites each (2.76 x 6.12 = 16.89 um2, as mux2i_1), drawn by
pcells/sc_mux2d1.tcl. The tall row holds two tiers per well: the main n strip sits 0.54 um below
the template's n row so the channel has two gate-contact rows (A next to n, B next to p, as the
mux2i core), and the space between a strip and its rail takes a second strip whose gate bars keep
poly.2 to the main strip's gate ends (`d1::tier_n_top`, `d1::tier_p_bot`).

- `mux2gdi_1` (one tier): pass pair | restoring inverter and output inverter sharing the rail
  column (n: A1 -[S]- g   y -[g]- VGND -[y]- X). S's contact in row B, moved left of g's li1
  column; g reaches the restoring gate in row A (li1), y the output gate in row B (met1); X joins
  its straps in li1 right of the strip. Sharing a strip makes the output inverter take the
  restoring inverter's widths and flavour: MN3/MP3 0.55 / pfet_01v8 1.2 -> 0.84 / pfet_01v8_hvt
  1.26 (schematic from cells/draw_schematics.tcl). Swing figures unchanged (tt window 0.490..1.179 V,
  trip 0.793 V). The gdi_cut mutant cuts g's li1 column in this layout (LVS nets 11!=10, sim
  X@100 wrong: caught).
- `mux2ci_1`: the mux2i core (pcells/sc_mux2i.tcl, its device names mapped from mux2ci's:
  select inverter, two clocked inverters, all 0.42) and the output inverter (n 0.42 / p 0.8) in
  the second tiers, gate on m's column: m reaches the nfet's bar in li1 down from the core's n
  strap, and the pfet's bar (moved over the pfet's rail column) in met1 from the core's m column,
  clear of A0's pad above the p strip; X joins the two drains through a met2 column at the left
  edge (left of the core's met2 sb).
- `mux2tg_1`: select inverter and TG pair on the main strips. The TG gates are split (G1: n sb /
  p S, G2: n S / p sb) so no data net crosses diagonally: G1's contacts in rows A and B, G2's n
  contact in row A over A1's column, p contact above the p strip. A0, m, A1 and sb cross in met1
  columns; S is one li1 shape (row B from over the rail column to G1p and down to G2n); sb row-A
  li1 to G1n and x1's met1 column up to G2p. Buffer MN4/MN5 share VGND below the n strip, MP4/MP5
  (0.6 / 1.0, two diffusions) above the p strip; m reaches both in li1 along its column; mb
  crosses in a met2 column at the left edge, X in a met2 column at the right edge (mb's column
  over the TG, tried, coupled to A0 and m: A0's selected Cin 5.09 fF, E 41.1 fJ).
- Pin access, checked by routing the clktree block (flow/run.tcl) with a LEF regenerated from
  these layouts in build/ (lib/ is regenerated by the integrator): the first draw gave DRT-0073
  "no access point" for mux2ci_1's A0 (m's met1 rose over its pad) and mux2tg_1's S (every free
  spot of its li1 lay within met1.2 of a met1 column); with the pad cleared and S run on left,
  pin access passed but a met1 short between a route and mux2tg_1's X column at the cell edge
  stayed through 60+ stubborn iterations; X in met2 (the block's vertical layer) routes clktree
  with 0 violations (69-79 s wall, 2 threads; run of 2026-12-16, commit 112f63f).

Measured (reports/compare_kit.md, tt, 10 fF; before = the 13/14/9-site layouts of the previous
commit through the same bench). Delays rise / fall on the A0 arc, worst select arc, slew on A0.

| cell | area um2 | E = E_int + E_drv fJ | A0 ps | worst S arc ps | slew ps | data Cin sel fF | S Cin fF (max) | DCD at 5 fF |
|---|---|---|---|---|---|---|---|---|
| mux2tg_1 before | 36.60 | 17.5 + 15.14 = 32.6 | 176.4 / 187.1 | 257.6 | 160.5 / 133.7 | 4.67 | 4.44 | 8.0 % |
| mux2tg_1 after | 16.89 | 24.1 + 15.65 = 39.8 | 191.7 / 213.6 | 287.1 | 166.1 / 141.5 | 4.83 | 3.50 | 12.7 % |
| mux2ci_1 before | 39.41 | 19.3 + 4.79 = 24.1 | 181.8 / 282.6 | 358.5 | 200.0 / 179.3 | 1.48 | 4.85 | 51.0 % |
| mux2ci_1 after | 16.89 | 21.9 + 5.08 = 27.0 | 185.7 / 286.8 | 354.9 | 207.9 / 182.9 | 1.58 | 3.95 | 50.1 % |
| mux2gdi_1 before | 25.34 | 24.6 + 15.91 = 40.5 | 167.9 / 542.1 | 506.9 | 137.9 / 171.6 | 4.91 | 3.67 | 112.5 % |
| mux2gdi_1 after | 16.89 | 26.7 + 16.42 = 43.1 | 191.9 / 543.4 | 506.3 | 166.9 / 147.8 | 5.07 | 3.69 | 105.2 % |

What got worse, and why: the two-tier layouts carry longer internal wires (mux2tg_1: mb
1.98 fF and X 1.01 fF in the C-only netlist against 0.71 and 0.41 fF one-tier; mux2ci_1: X
through a met2 column, m up and down to the tiers), so E_int rises by 2.1 (gdi), 2.6 (ci) and
6.6 fJ (tg) and mux2tg_1 is 15-30 ps slower (ss A0 255.4/281.7 -> 281.5/322.6 ps; every edge still
within mux2_1's, worst select arc 287.1 against 386.8 ps). mux2ci_1's data Cin rises 1.48 -> 1.58 fF
(the mux2i core's A0 contact lies above the p strip and its straight data gates run side by side
through the channel: A0-VPB 0.047 -> 0.089 fF, A0-A1 0.057 -> 0.087 fF in the C-only netlists),
so the data-Cin target (<= 1.5 fF, met before by mux2ci_1) is missed now; the select Cin fell
(mux2ci_1 4.85 -> 3.95 fF, mux2tg_1 4.44 -> 3.47 fF). mux2gdi_1's bigger output inverter (shared
strip) costs 2.6 fJ and slows its A1 rise (255.0 -> 302.4 ps tt, 547.8 -> 669.3 ps ss).

### GDI edge balance, measured again (not changed)

On the extracted mux2gdi_1 (tt, 5 fF, device widths edited in the netlist; a quick bench,
build/scratch, not a check), A0 arc (S = 0) and A1 arc (S = 1), rise / fall:

- 9-site layout as drawn: A0 141 / 504 (113 %), A1 226 / 143 (45 %). Skewing the output path
  helps the A0 arc only at the A1 arc's cost: restoring n 0.42 / pfet_01v8 1.0 and output
  n 0.84 / p 0.42: A0 215 / 280 (26 %), A1 361 / 109 (107 %); restoring n 0.42 / pfet_01v8 1.26
  and output 0.84 / 0.6: A0 192 / 274 (35 %), A1 348 / 106 (107 %).
- 6-site layout as drawn: A0 159 / 511 (105 %), A1 268 / 134 (66 %). A select-dependent trip
  point (a pfet pair S.g in parallel with the restoring pfet, an nfet pair S.g with its nfet, so
  the trip rises when S = 0 and falls when S = 1): pairs 0.84: A0 188 / 534, A1 297 / 159;
  pairs 2.0 with the restoring pair 0.42 / 0.42: A0 249 / 530 (72 %), A1 305 / 279 (9 %). The
  slow edge is the pass node g reaching the trip through the pass pfet (A0) or nfet (A1); every
  device added on g loads it further, so the trip shift is eaten by the slower g.
- dcd_clock (checks/targets.tcl) measures the A0 arc only; an output skew that meets it there
  would double the A1 arc's distortion, so none is applied. A real fix needs a faster pass node
  (wider pass devices: more E_drv and data Cin, measured before: pfet 1.3 A0 136.4 / 413.3 at
  10 fF, E 46.2 fJ) or a different restoring structure; left open.
