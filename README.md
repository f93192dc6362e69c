# octim_sc18: clock-mux standard cells for SkyWater SKY130

Our own tall template (18 met1 tracks of 0.34 um, 6.12 um rows), our own Magic Tcl PCells, row
cells, transmission-gate / clocked-inverter / GDI clock muxes at drives 1, 4, 8, 16, their LEF,
Liberty (tt, ss, ff) and Verilog views, and a check harness that can fail. Schematics (xschem) are the
source of truth; every layout is checked against its schematic with netgen.

## Set-up: two commands

    make          # builds every view of every cell into build/, refreshes lib/ and reports/index.md
    make check    # runs every test; ends with "N passed, N failed" and exits non-zero on a failure

Use `make -j$(nproc)`; every rule writes only its own files. `.ci/run` runs `make -j check`.
`checks/tools.sh` runs first: on a fresh Debian machine it installs a missing tool from Debian's
packages (magic, netgen-lvs, klayout, xschem, ngspice, tcl, iverilog, yosys) and otherwise stops with one line
naming the tool. Everything generated goes to `build/` (git-ignored); nothing is written under
`$PDK_ROOT` (kit cells used for comparison are copied into build/kit/ first).

Other targets: `make check-pcells`, `make check-cells`, `make check-views`, `make views`
(regenerate lib/), `make datasheets`, `make clean`.

## Kit and tools

The kit is read from `$PDK_ROOT/sky130A` (open_pdks sky130A): Magic tech and magicrc, netgen setup
`sky130A_setup.tcl`, the KLayout deck `sky130A_mr.drc`, xschemrc, `combined/sky130.lib.spice`.
Tracks are compared with `$FLOW_HOME/platforms/sky130hd/make_tracks.tcl`. Versions this was run
with: Magic 8.3.629, Netgen 1.5.321, KLayout 0.30.8, xschem 3.4.7, ngspice-45, OpenSTA 3.1.0,
Yosys 0.69, Icarus Verilog 13.0, Tcl 8.6.16.

## Layout of the repository

    template/   template.tcl: the one dict (site, tracks, rails, wells, zones, tap policy); octim_sc18_site.lef from it
    pcells/     pcells.tcl (Magic Tcl PCells: fet, tap, ring, via stack), rules.tcl (the one rule table),
                stdcell.tcl (cell frame, stages, TG pair, clocked inverter, routing helpers), symbols/*.sym
    cells/      one folder per cell: <name>.sch (truth), <name>.tcl (layout), <name>.v, spec.tcl;
                draw_schematics.tcl (how the schematics were drawn), README.md (sizing rules)
    char/       the characteriser (ngspice on the extracted netlists) and the Liberty writer; char/README.md
    lib/        committed, generated: octim_sc18.lef, octim_sc18__tt_025C_1v80.lib, octim_sc18__ss_100C_1v60.lib,
                octim_sc18__ff_n40C_1v95.lib, octim_sc18.v
    checks/     drc/, lvs/, sim/, cells/, views/, pcells/, mutants/ (damage that must be caught), summary.sh
    flow/       run.tcl (OpenROAD), platform/ (tap cells, PDN), designs/clktree (the block)
    reports/    pcells.md, cells.md, compare_kit.md (against the kit; `make compare`), index.md + cells/<name>.md (datasheets),
                char.md, block.md, verification.md
    tests/cases/pcells/       the PCell sweep (gen_cases.tcl says how it was chosen)
    tests/cases/pcells_bad/   bad-parameter cases: the named error, and no layout left
    tests/cases/char_kit/     what the characteriser needs to run on seven kit cells (char/vs_kit.tcl)

## What `make check` runs (one result line per check)

- template: tracks equal ORFS sky130hd, row = 18 tracks, LU.2/LU.3 distance from Magic's tech,
  tap pitch, site LEF current. rules_vs_kit: every PCell rule value equals Magic's tech.
- PCell sweep (56 cases): Magic full DRC (between taps), KLayout deck, netgen LVS against a
  schematic of the PCell's symbol; 12 bad-parameter cases; mutants: li1 spacing cut (DRC must
  report li.3), W x 1.1 and D/G swapped in the schematic (LVS must fail).
- every cell: Magic full DRC and KLayout deck with the cell between two tap cells; LVS against its
  schematic (tap/fill: no devices, pins equal); ngspice on the Magic netlist with parasitic C at tt,
  ss and ff (corners: char/corners.tcl, the one list), every input vector against the Verilog model; tie cells DC with 10 uA; GDI cells: pass-node
  window and restoring trip point against spec.tcl.
- the abutment array (two rows, mirrored, every cell beside itself and its mirror, taps at the
  policy's pitch): Magic DRC, KLayout DRC, wells joined to the rails; mutants: no taps (Magic must
  report LU.2/LU.3/nwell.4), pin label moved (LVS must fail).
- views: regenerated LEF/Liberty/Verilog equal the committed ones; OpenSTA and Yosys read each
  Liberty file without a warning; LEF pin rectangles lie on their nets; LEF, Liberty and Verilog
  name the same cells with the same areas; one arc per cell and corner re-simulated off the table
  indices within 10 %; mutants: a LEF pin moved, a Liberty delay halved.
- comparison with the kit (reports/cells.md, reports/compare_kit.md by `make compare`): the same
  bench on Magic C-extractions of our cells and the kit's clkbuf_16, mux2_1, mux4_1; for the muxes
  (mux2 each style drive 1, 4, 16; mux4 drive 1, 16) area, Cin of every pin selected and
  unselected, energy per period and per select toggle, delays and slew at every corner, one ngspice
  run per cell and corner.
- kit XOR: no cell of ours equals any sky130_fd_sc_hd cell on diff/poly/li1/met1 (both alignments);
  mutant: a kit cell copied under our name must be caught.
- the blocks (flow/): `make block` places and routes flow/designs/clktree (every cell of the
  library, 34 instances) and clkgrid (702 instances before taps and fill, generated by
  tests/cases/block/clkgrid_gen.tcl: a mux4 clock selector, a clkbuf tree 16/8/4/1 to 256 sink
  inverters behind local mux2s of every style, mux4 fold trees back to the outputs) with a plain
  OpenROAD script (flow/run.tcl: core sized from the cell area at 40 % utilisation; our
  tapcell.tcl and pdn.tcl in flow/platform/, the kit's tech LEF, ORFS sky130hd make_tracks.tcl and
  rcx_patterns.rules), writes OpenRCX SPEF, merges the GDS with Magic; checks per block: 0 routing
  violations, Magic and KLayout DRC on the merged GDS, netgen LVS of its extraction against the
  block's Verilog with the cells' schematics, every cell present, OpenSTA (flow/sta.tcl) at tt and
  ss on the SPEF with every driver annotated, no unconstrained endpoint, worst slacks and clock
  skew (reports/block.md).
  The ORFS Makefile flow is not used: its resizer steps (floorplan and post-route repair, CTS)
  stop with RSZ-0022 "no buffers found" because our only buffers are clock buffers; running it
  would mean catching that error. A plain (non-clock) buffer cell would let it run.
- reports/verification.md: counts per check, the mutant table, stage spans, core count.

## Characterisation tables, speed and the check against the kit

Details and the measured figures in char/README.md. Tables are 7 x 7: input slews 10 ps to 1.5 ns
(the kit's values; 1.5 ns is every input's `max_transition` and the library default); loads
geometric from 0.5 fF to each output's `max_capacitance`, measured per cell and corner as the load
where the slower output edge reaches 1.5 ns (the kit's rule), so the indices follow the drive
without a per-drive constant. Internal power follows the kit's convention (VPWR energy of the edge
less 1/2 C V^2 of the load). `make check` adds (char/char.mk): the fast settings against a 1 ps
reference on two cells (`char_speed`), the throughput of the library build (`char_throughput`,
build/reports/char_throughput.md), every block lookup inside the table ranges (`table_range`), and
reports/char_vs_kit.md: our characteriser on seven kit cells at the kit's indices against the
kit's Liberty at tt, ss and ff (`char_vs_kit`, figures in build/measured, misses in the unmet list).
Throughput at tt: 4.1 table points per CPU second before, 11.0-12.7 after on the 7 x 7 tables
(12.1 on the old 5 x 5 points), within the fast settings' limits against the reference.

## PCells (pcells/pcells.tcl, inside Magic)

    source pcells/pcells.tcl
    octim::pc::fet {flavour nfet_01v8 W 1 L 0.15 nf 4 gate top tap none guard 0 nets {D d G g S s B b}}
    octim::pc::viastack {0 0 0.4 0.4} li1 met2

`fet`: flavours nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_hvt, pfet_01v8_lvt; W per finger,
L, nf fingers sharing diffusion; gate contact bar top/bottom/none (gate_at moves the contact
sideways); li1 straps on every source/drain column, an li1 bar joining the sources and a met1 bar
joining the drains when there are several; tap left/right/both; guard 1 draws a contacted ring;
stack {term S to met2} puts a via stack on a terminal. Two devices share a diffusion column when
the second is placed at `octim::pc::fet_last_col` of the first (share left): give them gate bars on
opposite sides. A value below a rule returns a Tcl error naming the parameter and the kit rule
(`-errorcode {OCTIM PARAM W diff/tap.2}`) and draws nothing.
