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

## Data cells (inv, buf, nand2, nor2, and2, or2, aoi21, oai21, xor2, xnor2): sizing rule

Data cells are small: they drive a few gate inputs and short wires, and OpenROAD's resizer picks
among the drives. They carry no clock attributes in the Liberty (kind `inv`, `buf`, `logic` in
spec.tcl; only `clkinv`/`clkbuf` get `is_clock_cell`), so repair_design may use `buf_k`.

- Unit data inverter: nfet_01v8 Wn = 0.52 um, pfet_01v8 Wp = 0.84 um, L = 0.15 um (Wp/Wn = 1.6:
  a smaller p than the clock rule's 2.2, data edges need not be balanced).
- Drive k: fingers of at most two units (nf = ceil(k/2), W = unit x k / nf): inv_2 is one finger of
  1.04/1.68, inv_4 two fingers of it. The tall row (nmos zone 2.1 um, pmos zone 2.4 um) holds a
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

- `diode_1` (2 sites, LEF CLASS CORE ANTENNACELL): an n+ diode in the p-well (sky130_fd_pr
  diode_pw2nd_05v5, 0.50 x 0.87 um = 0.435 um2, the kit's diode_2 area) under pin DIODE (li1).
  Its Liberty has the input pin only (capacitance, leakage per state), as the kit's diode_2.
  Checked: at least 1 uA when DIODE is 0.8 V below VGND, at most 1 nA when DIODE is at VPWR.
- `decap_4`, `decap_8` (LEF CLASS CORE SPACER, as the kit's decap cells): nfet 1.4 x 1.0 um with
  its gate on VPWR and pfet 1.6 x 1.0 um with its gate on VGND, one pair per 4 sites; each gate's
  contact lies beyond its diffusion and reaches the opposite rail through a met1 column. Checked:
  VPWR-VGND capacitance at 1 MHz at least 5 fF per um2 of gate.
