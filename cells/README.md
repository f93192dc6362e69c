# Cells

One folder per cell: `<name>.sch` (xschem, the truth), `<name>.tcl` (layout from the PCells and
the template, sizes read from the schematic), `<name>.v` (behavioural model, power pins under
`USE_POWER_PINS`), `spec.tcl` (function, drive, rated load, the test it gets). The Makefile finds
every `cells/octim_sc18__*` folder; adding a cell needs no other edit. `draw_schematics.tcl` says
how the schematics and models of the row cells were drawn.

## Clock-tree sizing rule (clkinv, clkbuf)

- Unit inverter: nfet_01v8 Wn = 0.55 um, pfet_01v8 Wp = 1.20 um, L = 0.15 um (Wp/Wn = 2.2 for
  near-balanced edges; rise stays ~15 ps slower than fall at the rated load, see reports/cells.md).
- Drive k = k unit inverters in parallel: drive 1 is one finger of (0.55, 1.20); above drive 1 the
  fingers are two units wide (1.10, 2.40) and nf = k/2, so drive 4, 8, 16 have nf 2, 4, 8.
- clkbuf_k = clkinv of drive max(1, k/4) driving clkinv_k (fan-out about 4 inside the cell).
- Rated load = 5 fF x k: drive k drives k times drive 1's load at about the same output slew
  (measured at the rated load, tt: 64-68 ps rise, 46-57 ps fall for every drive).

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

Comparison with the kit (reports/compare_kit.md, same bench on C-extractions, tt, 10 fF): select Cin
target met by mux2gdi_1; data Cin closest mux2ci_1 (misses by 0.11 fF); internal energy with S
static is not met by any style (closest mux2tg_1); delay and the drive-16 energy/delay targets
are met by mux2tg_1 / mux2tg_16.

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
