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
