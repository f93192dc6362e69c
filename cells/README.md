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
