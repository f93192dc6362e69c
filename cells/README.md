# Cells

One folder per cell: `<name>.sch` (xschem, the truth), `<name>.tcl` (layout from the PCells and
the template, sizes read from the schematic), `<name>.v` (behavioural model, power pins under
`USE_POWER_PINS`), `spec.tcl` (function, drive, rated load, the test it gets). The Makefile finds
every `cells/octim_sc18__*` folder; adding a cell needs no other edit. `draw_schematics.tcl` says
how the schematics and models of the row cells were drawn.

## Clock-tree sizing rule (clkinv, clkbuf)

- Unit inverter: nfet_01v8 Wn = 0.55 um, pfet_01v8 Wp = 1.20 um, L = 0.15 um (Wp/Wn = 2.2 for
  near-balanced edges; on the R+C netlist rise stays 20-35 ps slower than fall at the rated load,
  see reports/cells.md).
- Drive k = k unit inverters in parallel: drive 1 is one finger of (0.55, 1.20); above drive 1 the
  fingers are two units wide (1.10, 2.40) and nf = k/2, so drive 4, 8, 16 have nf 2, 4, 8.
- clkbuf_k = clkinv of drive max(1, k/4) driving clkinv_k (fan-out about 4 inside the cell).
- Rated load = 5 fF x k: drive k drives k times drive 1's load at about the same output slew
  (measured on the R+C netlists at the rated load, tt: 80-99 ps rise, 55-78 ps fall for every
  drive; the C-only netlists gave 68-74 / 47-59 ps, wire R adds 10-40 %).

## Row infrastructure

- `tap_1` (2 sites: its tap diffusions keep diff/tap.3 to any neighbour): a p+ tap to VGND and an
  n+ tap in the nwell to VPWR; pins VPWR, VGND only (its wells are the rails).
- `fill_1/2/4/8`: rails, li1 stripes and wells only.
- `tiehi_1`, `tielo_1`: a cross-coupled nfet/pfet pair, each drain on the other's gate, so the
  output reaches its rail through a transistor (tiehi: pfet 1.2 um, tielo: nfet 0.55 um; within
  50 mV of the rail with a 10 uA load at tt and ss).

## Clock muxes (drives 1, 4, 8, 16)

Every mux has its front end at drive-independent, small sizes (low select and data capacitance);
only the output stage grows with the drive (the clock-inverter rule above).

- `mux2tg_k`: select inverter (0.42/0.42), a transmission-gate pair at minimum width (0.42/0.42)
  onto node m, then clkinv_1 into clkinv_k (X = S ? A1 : A0). Layout: the TG pair has its select
  contacts moved sideways (PCell `gate_at`) so each select has all its contacts on one side; A0
  crosses the pair in li1, A1 in met2.
- `mux4tg_k`: two levels of TG pairs (A0/A1 and A2/A3 on S0, then m0/m1 on S1), select inverters,
  output buffer as mux2tg. Two levels were chosen because they need two select inverters and no
  decoder (a one-level mux4 needs four decoded selects, i.e. four gates switching on every select
  change); the decoded alternative was not drawn and measured (left open in the issue note).
  Long nets ride met2 tracks above and below the rows.
- `mux2ci_k`: two clocked inverters (data gate next to the rail, enable next to the output; n
  0.42, p 0.64) onto m, then the output inverter of the drive (X = !m).
- `mux2gdi_k`: the two-transistor GDI cell of the reference (G = S, P = A0, N = A1, bodies on
  the rails), then a swing-restoring inverter and the output inverter; above drive 4 an extra
  unit and k/4 inverter taper up to the output (measured: with a restoring inverter scaled to
  the output stage, mux2gdi_16 failed its ss functional test, the pass node loaded too much).
  Device choices, measured on the extracted cell (checks/sim/gdi_window.tcl, 2 ns half period):
  - pass pair nfet_01v8_lvt + pfet_01v8_lvt, L 0.35 um (the pfet_01v8_lvt minimum; the nfet
    takes the same L so the pair shares one gate column), W 0.65 um: window 0.485-1.180 V at tt,
    0.486-1.001 V at ss, 0.475-1.311 V at ff (the low-Vt devices are where the threshold drop lies);
  - restoring inverter nfet_01v8 0.84 um + pfet_01v8_hvt 1.26 um: trip point 0.793 V (tt),
    0.729 V (ss), 0.835 V (ff), inside the window by more than 0.2 V at every corner; the high-Vt pfet cuts the
    current the reduced high level (1.18 / 1.00 V) would otherwise leave flowing through it.
  These figures are stated in each spec.tcl and checked by `make check` (swing lines).

Comparison with the kit (reports/compare_kit.md, same bench on both libraries' extractions, tt,
10 fF; the findings below were read off C-only extractions, before the R+C netlists: re-read
them from the regenerated report): select Cin
target met by mux2gdi_1; data Cin closest mux2ci_1 (misses by 0.11 fF); internal energy with S
static is not met by any style (closest mux2tg_1); delay and the drive-16 energy/delay targets
are met by mux2tg_1 / mux2tg_16.

## Simulation netlists: R+C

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
- Checks (checks/rc/, `make check`): per cell with devices and per extracted kit cell, every
  net's total C in the R+C netlist within 2 % of the C-only netlist (`rc_cap`, a FAIL names the
  net and both values), at least one resistor on every signal net with two or more contacts and
  the same devices in both (`rc_res`). Mutants: all R removed (must fail `rc_res`), one net's C
  doubled (must fail `rc_cap` naming it), on clkbuf_4, mux2tg_1, mux2gdi_1.

## Sequential cells (dffr_1, dffnr_1, dff_1, dlatn_1, icg_1, icg_4)

Drawn by `cells/draw_seq_schematics.tcl` (schematics and Verilog models with state), laid out by
the placer/router of `pcells/sc_seq.tcl` from a per-cell plan (the cell's .tcl), tested by
`checks/sim/seqsim.tcl` (checks/seq/seq.mk: every input edge at tt, ss and ff on the C-extracted
netlist against the Verilog model run by iverilog over the same stimulus; a falling-edge netlist
offered as the rising-edge flop must fail).

- Clock load: the clock pin drives one minimum inverter (n/p 0.42 um, pfet_01v8); a second
  minimum inverter makes the other phase. Each latch has one clocked transmission gate (two per
  flip-flop), its state held by a weak keeper: a minimum inverter whose sources reach the rails
  through always-on long devices (nfet L 2 um, gate VPWR; pfet L 1 um, gate VGND), so the keeper
  loads its input with two minimum gates only. A long-gate keeper (first version) loaded the slave
  so much that clock->Q rise was 1.1 ns.
- Reset (dffr, dffnr): NAND(D, RESET_B) in front of the master, a pull-up of the master node,
  NAND(s, RESET_B) as the slave's forward gate: while RESET_B is low no node fights another.
- Spec keys for the characteriser: `kind seq`, `seq` (ff, latch, icg), `clock`, `edge` (for a
  latch or clock gate: the edge that closes its latch), `data`, `reset` (or none), `liberty` (the
  ff/latch group in Liberty terms, `out {pin function}`, `icg latch_posedge`). `char/char.tcl`
  hands kind seq to `char/seq.tcl`, which for now writes the logic only (ff/latch/statetable,
  clock flags, functions, area; no timing, power or capacitance: that is the sequential
  characteriser's job). Yosys `dfflibmap` maps rising, rising-with-reset and falling-with-reset
  flops onto dff_1, dffr_1, dffnr_1 with it.
- Layout: one n row over one p row (the 6.12 um row's second tier is not used), met2 tracks
  above and below, short nets in the channel between the rows; cells are wide (dffr_1 23.46 um,
  143.6 um2 against the kit dfrtp_1's 25.0 um2).

Measured (a quick bench, not a check: tt, 10 ns clock, 50 ps edges, 5 fF on the output, C-extracted
ours and the kit's, data input static): CLK capacitance, VPWR energy per clock period, clock->Q.

| cell | CLK Cin fF | kit | ratio | E/period fJ (D=0 / D=1) | kit | ratio | clk->Q r/f ps | kit |
|---|---|---|---|---|---|---|---|---|
| dffr_1 / dfrtp_1 | 1.496 | 2.070 | 0.72 | 32.30 / 32.81 | 43.23 / 43.21 | 0.75 / 0.76 | 339 / 366 | 350 / 388 |
| dffnr_1 / dfrtn_1 | 1.502 | 2.059 | 0.73 | 33.09 / 33.12 | 43.13 / 43.15 | 0.77 / 0.77 | 408 / 354 | 438 / 364 |
| dff_1 / dfxtp_1 | 1.506 | 2.036 | 0.74 | 31.60 / 32.10 | 42.15 / 42.15 | 0.75 / 0.76 | 314 / 316 | 316 / 318 |
| dlatn_1 / dlxtn_1 | 1.501 | 1.984 | 0.76 | 22.48 / 21.96 | 28.43 / 28.64 | 0.79 / 0.77 | 272 / 313 | 429 / 280 |
| icg_1 / dlclkp_1 | 2.936 | 4.329 | 0.68 | 21.37 / 64.89 | 26.44 / 65.01 | 0.81 / 1.00 | 132 (rise) | 138 |
| icg_4 / dlclkp_4 | 3.724 | 5.058 | 0.74 | 21.39 / 102.80 | 27.71 / 102.55 | 0.77 / 1.00 | 106 (rise) | 138 |

Missed at this bench (issue 13 targets: CLK Cin and clock energy with D static <= 0.8x the kit's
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

- Unit data inverter: nfet_01v8 Wn = 0.52 um, pfet_01v8 Wp = 0.84 um, L = 0.15 um (Wp/Wn = 1.6:
  a smaller p than the clock rule's 2.2, data edges need not be balanced).
- Drive k: fingers of at most two units (nf = ceil(k/2), W = unit x k / nf): inv_2 is one finger of
  1.04/1.68, inv_4 two fingers of it. The tall row (nmos zone 2.1 um, pmos zone 2.4 um) holds a
  double-width finger, which is narrower than two fingers.
- buf_k = inverter of drive max(1, k/4) into the inverter of drive k (as the clock buffers).
- Gates: a device in a series stack of two takes 1.25 units (nand2 n 0.65, nor2 p 1.05); every
  device of one network takes the width of its widest (one shared diffusion per row), so aoi21 and
  oai21 are n 0.65 / p 1.05 throughout. Drive 2 doubles every width (one finger each).
- and2 / or2 = nand2_1 / nor2_1 into inv_1; xor2 = AOI21(A, B, NOR2(A, B)), xnor2 = OAI21(A, B,
  NAND2(A, B)): ten transistors each.
- Rated load = 5 fF x drive, as the clock cells.

Layout (pcells/sc_logic.tcl, `octim::lg::gate`): one row of shared diffusion per stage, devices in
the order the cell's .tcl names them, every size and net read from the schematic. Each input's
poly crosses both rows; its contact lies in the channel on the met1 track at y 2.89 (contacts
spread 70 nm per step from the middle gate so neighbours keep li.3 and poly.2: at most three gates
per stage). Rail columns strap in li1 to the rails; the stage output joins its columns in met1 on
the rows' middles to an li1 spine right of the stage (the output pin, or reached in li1 by the next
stage's first gate bar); a parallel node (aoi21's p1) runs in met1 on a lane beyond its diffusion;
an input used by two stages (xor2, xnor2) joins its gates on a met2 track. Two tiers of devices per
well (stages stacked inside the tall row instead of side by side) were not tried: left open.

## Antenna diode and decoupling cells

- `diode_1` (2 sites, LEF CLASS CORE ANTENNACELL): an n+ diode in the p-well (sky130_fd_pr
  diode_pw2nd_05v5, 0.50 x 0.87 um = 0.435 um2, the kit's diode_2 area) under pin DIODE (li1).
  Its Liberty has the input pin only (capacitance, leakage per state), as the kit's diode_2.
  Checked: at least 1 uA when DIODE is 0.8 V below VGND, at most 1 nA when DIODE is at VPWR.
- `decap_4`, `decap_8` (LEF CLASS CORE SPACER, as the kit's decap cells): nfet 1.4 x 1.0 um with
  its gate on VPWR and pfet 1.6 x 1.0 um with its gate on VGND, one pair per 4 sites; each gate's
  contact lies beyond its diffusion and reaches the opposite rail through a met1 column. Checked:
  VPWR-VGND capacitance at 1 MHz at least 5 fF per um2 of gate.

## Inverting mux (mux2i, drives 1, 4, 8, 16)

`mux2i_k`: Y = !(S ? A1 : A0). Layout procs in pcells/sc_mux2i.tcl, schematic from
cells/draw_schematics.tcl.

- Core (all of mux2i_1, 6 sites = 2.76 x 6.12 = 16.89 um2): two clocked inverters straight onto Y,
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
- Measured (tt, 10 fF, reports/compare_kit.md): E = E_int + E_drv = 10.3 + 6.4 = 16.7 fJ against the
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

## Glitch-free clock mux (`clkmux2gf_1`)

`octim_sc18__clkmux2gf_1` (pins CLK0, CLK1, SEL, RESET_B -> CLK; spec `kind clkmux`, `test clkmux`)
switches between two running clocks without a glitch, all in one cell. Schematic drawn by
cells/draw_clkmux_schematics.tcl from the flop structures of cells/draw_seq_schematics.tcl; layout by
the sequential placer/router (pcells/sc_seq.tcl); Verilog model = the machine the proof runs on.

- Per side k a two-stage synchroniser of the select in its own clock domain: stage 1 (s<k>a, a
  reset flop) on the side's **rising** edge, stage 2 (s<k>b, the side's enable) on its **falling**
  edge. Why: the enable then changes only while the side's clock is low, so the AND gate neither
  cuts a high phase short nor starts one in the middle; the rising-edge stage gives the sampled
  select half a period to settle before stage 2 takes it.
- Cross-coupling: side k's stage 1 may set only while both stages of the other side are low (a
  NOR2 of the other side's stages feeds a NAND3 with the side's select term and RESET_B, the flop's
  input gate): one side is closed before the other opens.
- AOI22 (CLK0 & s0b | CLK1 & s1b, the clock nfets next to the rail) and an output inverter of the
  clock-inverter rule (drive 1: 0.55/1.20 um). RESET_B low clears the four stages (CLK low).
- Switch latency: the old clock gives at most 2 more output pulses after SEL changes; the new
  clock's first output pulse comes at most ceil((1.5 P_old + 0.5 ns) / P_new) + 2 of its rising
  edges after the SEL change (checked by the sweep).
- One clock stopped: a side's stages change only on its own clock. Switching from a running clock
  to a stopped one closes the running side and then waits: CLK is held low (tested by the sweep,
  CLK1 stopped low). Switching from a stopped clock to a running one cannot complete (the stopped
  side cannot close): CLK stays as the stopped clock left it until RESET_B clears the stages (not
  tested). Use RESET_B to leave a stopped clock.
- Taps: the cell is 104 um wide, more than the tap pitch, so it carries its own substrate and well
  taps (plan item `g`: empty slots every 1.4 x lu_dist) and ties its wells to its rails: no VPB/VNB
  pins (like the tap cell). It needs two more met2 tracks over the p row and one over the n row than
  the flops (set in its layout script only).
- Checks: formal proof and its mutant (checks/formal/formal.mk), switch sweep at tt/ss/ff and its
  mutant (checks/gf/gf.mk), DRC/LVS like every cell; figures in reports/clkmux_gf.md.
