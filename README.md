# octim_sc18: clock-mux standard cells for SkyWater SKY130

<!-- facts: template/template.tcl -->
Our own tall template (18 met1 tracks of 0.34 um, 6.12 um rows), our own Magic Tcl PCells, row
cells, transmission-gate / clocked-inverter / GDI clock muxes at drives 1, 4, 8, 16, their LEF,
Liberty (tt, ss, ff) and Verilog views, and a check harness that can fail. Schematics (xschem) are the
source of truth; every layout is checked against its schematic with netgen.

## Set-up: two commands

    make          # builds every view of every cell into build/, refreshes lib/ and reports/index.md
    make check    # runs every test; ends with "N passed, N failed" and exits non-zero on a failure

Use `make -j$(nproc)`; every rule writes only its own files. `.ci/run` runs `make -j check`.
`checks/tools.sh` runs first: on a fresh Debian machine it installs a missing tool from Debian's
packages (magic, netgen-lvs, klayout, xschem, ngspice, tcl, iverilog, yosys, gnuplot-nox) and otherwise stops with one line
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

## Layout of the repository (the data flow: each folder makes what it names; checks/ only checks)

    template/   template.tcl: the one dict (site, tracks, rails, wells, zones, tap policy); octim_sc18_site.lef from it
    pcells/     pcells.tcl (Magic Tcl PCells: fet, tap, ring, via stack), rules.tcl (the one rule table, minimums
                and upper bounds), stdcell.tcl (cell frame, stages, TG pair, clocked inverter, routing helpers),
                sc_<family>.tcl (further cell families), magic_util.tcl (Magic batch steps: DRC count,
                extraction), symbols/*.sym
    cells/      one folder per cell: <name>.sch (truth), <name>.tcl (layout), <name>.v, spec.tcl;
                build.tcl (Magic: layout, GDS, netlists, DRC between taps; build_status.sh: its result line),
                draw_schematics.tcl (how the schematics were drawn), README.md (sizing rules)
    char/       corners.tcl (the one corner list), bench.tcl (every ngspice bench's header and models), the
                characteriser (ngspice on the R+C-extracted netlists, char/README.md) and the Liberty writer,
                kit_extract.tcl (kit cells extracted like ours, in build/kit)
    views/      mklef.tcl + lef_cuts.py (the LEF), datasheets.tcl + png.py (datasheets, pictures)
    lib/        committed, generated: octim_sc18.lef, octim_sc18__tt_025C_1v80.lib, octim_sc18__ss_100C_1v60.lib,
                octim_sc18__ff_n40C_1v95.lib, octim_sc18.v
    checks/     drc/ (Magic counts, the kit's KLayout deck one layout or a batch), lvs/, sim/, cells/, views/,
                pcells/, mutants/ (damage that must be caught), robust/ (broken cells, stale results), seq/,
                gf/ + formal/ (glitch-free mux), gdi_row/, gcd/, synth/, xor/ (kit copies), points/ (shared cases' points
                against STA), targets.tcl + unmet.tcl (the one list
                of unmet figures), timed.sh + runtime.tcl (time per stage), timing/measure.sh (run-time targets
                by hand), docs/ (the figures in the prose), summary.sh
    flow/       run.tcl (OpenROAD), platform/ (tap cells, PDN, wide cells), designs/clktree (the block),
                platforms/octim_sc18 (our ORFS platform), gcd.mk + gcd_*.tcl (ORFS's gcd on both platforms)
    reports/    pcells.md, cells.md, compare_kit.md (against the kit; `make compare`), index.md + cells/<name>.md (datasheets),
                block.md, verification.md, runtime.md (measured CI time). Committed reports change only when
                the design changes; run times of a run go to build/runtime.md.
    tests/cases/pcells/       the PCell sweep (gen_cases.tcl says how it was chosen)
    tests/cases/pcells_bad/   bad-parameter cases: the named error, and no layout left
    tests/cases/char_kit/     what the characteriser needs to run on seven kit cells (char/vs_kit.tcl)
    tests/cases/gdi_row/      the chained GDI-MUX rows (row.tcl: the description; draw.tcl: Magic; schematic.tcl: LVS)
    tests/cases/xor/          kit-copy cases (cases.tsv, make_case.py: kit cells moved, turned, embedded, altered)

## The list of unmet figures

Every target of the library is one row of `checks/targets.tcl` (figure, condition, goal, how it is
measured). The step that measures a figure writes its value to `build/measured/<id>`;
`make check` ends with `checks/unmet.tcl`, which prints every row not met (goal and measured value;
a row nothing measured is "not measured") before the `N passed, N failed` line, and writes
build/unmet.md. A missed target does not fail the run; `make release` refuses to tag while the
list holds a row.

## Figures in the prose

The current figures live in the reports that `make check` writes (reports/*.md but the hand-kept
runtime.md), and the prose points to them. A figure in this README, char/README.md,
cells/README.md or reports/runtime.md (every *.md no rule writes) must be *checked* (a comment
right after it names the file that makes it, e.g. `<!-- = row reports/gcd.md "fmax =" octim_sc18 -->`
or `<!-- = lib tt clkinv_1 Y max_capacitance -->`, and it must equal that file's value to its
printed digits), a *design fact* (`<!-- facts: FILE... -->` on its paragraph or section, the number
written in one of those files) or *historical* (its paragraph or section names "run of DATE,
commit HASH", a commit of this history); `make check` fails on any other (`docs_figures`,
checks/docs/figures.tcl, whose header gives the tags), and tests/cases/docs/ holds stale figures
that must fail.

## Errors and stale results

- A cell whose build fails (a schematic value that is not a number, a missing symbol, a PCell
  refusal, a Magic error) gives one `FAIL build cell/<name>: <file>: ... parameter <p> ...` line; the
  other cells still build and check (`checks/robust/broken_cell.sh` proves it in `make check`).
- The PCells refuse, with an error naming the parameter and drawing nothing: values below the kit's<!-- facts: pcells/rules.tcl -->
  minimums or above the bounds in pcells/rules.tcl (nf 32, W 10 um, L 5 um), unknown keys, and a
  Magic started without the kit's technology (`-rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc`).
- Every result depends on the committed files it reads; a missing committed file gives a FAIL line,
  not a make error. `checks/robust/stale.sh` (in `make check`) deletes, edits and moves committed
  lib/ content in a copy of the tree and requires three FAIL lines.

## What `make check` runs (one result line per check)

- template: tracks equal ORFS sky130hd, row = 18 tracks<!-- = tcl template/template.tcl {dict get [octim_template] ntracks} -->, LU.2/LU.3 distance from Magic's tech,
  tap pitch, site LEF current. rules_vs_kit: every PCell rule value equals Magic's tech.
- PCell sweep (56 cases<!-- = files tests/cases/pcells/[0-9]*.tcl -->): Magic full DRC (between taps), KLayout deck, netgen LVS against a
  schematic of the PCell's symbol; bad-parameter cases (16 cases<!-- = files tests/cases/pcells_bad/*.tcl -->); mutants: li1 spacing cut (DRC must
  report li.3), W x 1.1<!-- = in checks/mutants/lvs_sch_mutant.sh --> and D/G swapped in the schematic (LVS must fail).
- every cell: Magic full DRC and KLayout deck with the cell between two tap cells; LVS against its
  schematic (tap/fill: no devices, pins equal); ngspice on the cell's R+C netlist at tt,
  ss and ff (corners: char/corners.tcl, the one list), every input vector against the Verilog model; tie cells DC with 10 uA<!-- = in cells/octim_sc18__tiehi_1/spec.tcl cells/octim_sc18__tielo_1/spec.tcl -->; GDI cells: pass-node
  window and restoring trip point against spec.tcl.
- the abutment array (two rows, mirrored, every cell beside itself and its mirror, taps at the
  policy's pitch): Magic DRC, KLayout DRC, wells joined to the rails; mutants: no taps (Magic must
  report LU.2/LU.3/nwell.4), pin label moved (LVS must fail).
- views: regenerated LEF/Liberty/Verilog equal the committed ones; OpenSTA and Yosys read each
  Liberty file without a warning; LEF pin rectangles lie on their nets; the LEF keeps every shape
  Magic wrote for a cell (as its pin or as OBS: views/mklef.tcl cuts a pin wider than a row to the
  shapes joined to its label); LEF, Liberty and Verilog name the same cells with the same areas;
  one arc per cell and corner re-simulated off the table
  indices within 10 %<!-- = in char/verify_arc.tcl -->, in every sensitising state of the other inputs (the worst of them against
  the table: a timing group without `when` must hold the worst state, char/README.md); mutants: a
  LEF pin moved, a LEF shape dropped, a Liberty delay halved.
- views equality and the limits of the Liberty checks (issue 22; the figures as of the run of 2026-12-17, commit e2c632e)<!-- facts: checks/views/lib_equal.tcl tests/cases/lib_edge/equal.tsv tests/cases/lib_edge/resim.tsv char/verify_arc.tcl -->: LEF and Verilog byte for byte;
  Liberty token by token with every number equal in value (checks/views/lib_equal.tcl): no
  tolerance, since the regenerated Liberty of a clean clone is byte-identical to the committed
  one (the former "1 % or 0.0002 in any unit" let a 9 % pin-capacitance edit through); a FAIL
  names the first differing figure, its cell, pin, group, kind and unit. Edits it must judge
  (checks/views/lib_edge.mk; each row edits a copy of one committed file with
  checks/views/lib_edit.tcl, the other corner files must keep their PASS): the five rows of
  ../shared/cases/c-lib-drift/edits.tsv (each must FAIL; a missing ../shared is a FAIL line) and
  tests/cases/lib_edge/equal.tsv (for a time, a near-zero hold time, a capacitance, an energy and a
  leakage: one step of the last printed digit of one number FAILs, x 1.009 / 0.991 FAILs, the same
  figures respelled PASS). The re-simulation checks (char/verify_arc.tcl, verify_seq.tcl,
  verify_clkmux.tcl) judge the table within 10 % of the simulated value, either way (it was 10 %
  of the table, which let a table 11.1 % high pass); at their limit (tests/cases/lib_edge/resim.tsv,
  checks/views/resim_edge.tcl): clkinv_1's four compared tables at tt set 11 % above and below the
  re-simulated values FAIL (re-simulated), 9 % above and below PASS; dff_1's setup tables at tt
  the same against the build's re-simulated setup (verify_seq.tcl given that value).
- STA points (checks/points/points.mk): every row of the shared cases ../shared/cases/c-gf-load and
  c-arc-states against the committed Liberty as OpenSTA computes it (checks/points/sta_points.tcl:
  one instance per row, set_input_transition on the related pin in the library's slew measure,
  set_load, set_case_analysis on the row's side inputs so a `when` group is picked by its condition,
  the other inputs' arcs disabled, report_checks), within 10 % of the row's reference; a missing
  case is a FAIL. Read against the Liberty of 6ec75ec (run of 2026-12-17, commit 7a044e8) it gives every row's `liberty_now` column to
  the printed digit (54 of 54). Mutant: a table's cells' cell_rise halved in a copy of the libraries
  must give half the STA value and FAIL every cell_rise row.
- comparison with the kit (reports/cells.md, reports/compare_kit.md by `make compare`): the same
  bench on R+C netlists of our cells and the kit's clkbuf_16, mux2_1, mux4_1; for the muxes
  (mux2 each style drive 1, 4, 16; mux4 drive 1, 16) area, Cin of every pin selected and
  unselected, energy per period and per select toggle, delays and slew at every corner, one ngspice
  run per cell and corner.
- kit XOR (checks/xor/xor_kit.py, one KLayout process over our cells and the kit's 437 cells<!-- = count $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef {^MACRO } -->):
  no cell of ours holds any sky130_fd_sc_hd cell's diff (65/20), tap (65/44) and poly (66/20) at
  any offset, in any of the 8 orientations. Rails, li1 and metal are not compared (a kit cell moved
  into our 6.12 um<!-- = in template/template.tcl --> row gets new rails and routing; its devices stay the kit's). Each kit cell is
  tried where at least half its polygons on those layers lie in our cell unchanged (a hash of each
  polygon's shape) and with the layers' bounding boxes on one corner when the areas, layer by
  layer, differ by at most 5 %<!-- = in checks/xor/xor_kit.py --> of its area. Our polygons touching the kit cell's own diff/tap/poly
  box are XORed (whole) with it: a copy when (a) the XOR is at most 5 %<!-- = in checks/xor/xor_kit.py --> of the kit cell's area on
  those layers, or (b) it has 4 or more polygons and all but at most one lie in our cell unchanged.
  The FAIL line names the kit cell(s); each PASS line gives the nearest kit cell tried and the most
  polygons found unchanged. Our library (run of 2026-12-17, commit 5bee796): nearest tried 15.21 % (aoi21_1 and oai21_1
  against nand3_1); with the corner alignment tried for every kit cell of total area within 5 %
  the nearest was 10.37 % (the same two against a21oi_1 mirrored: small cells drawn to minimum
  rules look alike); at most 1 polygon of 7 unchanged. Not reported, by
  design (to stay clear of that): a kit cell of 3 or fewer polygons (inv, clkinv, tap, conb, diode)
  with more than 5 %<!-- = in checks/xor/xor_kit.py --> of its area changed, or a larger one with two or more polygons altered,
  removed or merged with shapes of ours (shared diffusion, joined poly) and more than 5 %<!-- = in checks/xor/xor_kit.py --> of its
  area changed. Mutant: a kit cell copied under our name must be caught. Cases (checks/xor/xor.mk,
  one result line a row, written under build/harness/kit_embed): every row of
  ../shared/cases/c-kit-embed (kit cells moved up into our row with our rails; a missing ../shared
  is a FAIL) and of tests/cases/xor/cases.tsv (horizontal and vertical offsets, turned and mirrored,
  beside extra devices of ours, one shape removed, altered or added, the 5 %<!-- = in checks/xor/xor_kit.py --> line just
  inside and just outside) must get the expected verdict, a FAIL naming the kit cell.
- the blocks (flow/): `make block` places and routes flow/designs/clktree (every cell of the
  library: clock selectors, trees, the sequential, logic and data cells on the selected clock) and clkgrid (709 instances<!-- = count build/designs/clkgrid/clkgrid.v {^\s+octim_sc18__} --> before taps and fill, generated by
  tests/cases/block/clkgrid_gen.tcl: a mux4 clock selector, a clkbuf tree 16/8/4/1 to 256 sink
  inverters behind local mux2s of every style, mux4 fold trees back to the outputs) with a plain
  OpenROAD script (flow/run.tcl: core sized from the cell area at 40 %<!-- = in Makefile --> utilisation; our
  tapcell.tcl and pdn.tcl in flow/platform/, the kit's tech LEF, ORFS sky130hd make_tracks.tcl and
  rcx_patterns.rules; one site of padding beside each placed cell, signals on met1-met5, 80 %<!-- = in flow/run.tcl --> of
  met1 kept from global routing for the cells' own met1), writes OpenRCX SPEF, merges the GDS
  with Magic; checks per block: 0 routing violations, Magic and KLayout DRC on the merged GDS,
  netgen LVS of its extraction against the
  block's Verilog with the cells' schematics, every cell present, OpenSTA (flow/sta.tcl) at tt and
  ss on the SPEF with every driver annotated, no unconstrained endpoint, worst slacks and clock
  skew (reports/block.md).
  The blocks use a plain OpenROAD script.
- flows (flow/sta.mk, checks/synth/synth.mk): flow/sta.tcl on a combinational block timed by a
  virtual clock (tests/cases/sta_virtual); Yosys `abc -liberty` on our tt Liberty maps
  tests/cases/synth/alu16.v, a SAT miter proves it equal to the RTL (a swapped-cell mutant must
  fail), and OpenROAD `repair_design` finds our data buffers.
- gcd (flow/gcd.mk): ORFS's own gcd through the unmodified ORFS Makefile on our platform and on
  sky130hd; on ours 0 routing/antenna violations, Magic and KLayout DRC on ORFS's GDS, netgen LVS,
  OpenSTA at tt/ss/ff (setup reported, hold met, every driver annotated); reports/gcd.md side by side,
  build/measured/gcd_fmax and gcd_clkpower; mutants for the flow, LVS and STA checks (the CPU seconds of a run: build/gcd/runtime.md).
- robustness (checks/robust/): broken cells named in one FAIL line each while the rest builds;
  stale committed lib/ files caught; every cell's implant edges on the cell edge or >= 0.38 um<!-- = in checks/cells/implant_check.py -->
  inside (checks/cells/implant_check.py, every boundary edge of the implant, a notch too; mutant:
  Magic's raw GDS); every cell's shapes half their spacing inside its committed LEF SIZE
  (checks/cells/edge_check.py, mutants: a stale SIZE, a shape moved to the edge).
- boundary cases of the physical and bench gates (checks/limits/phys.mk, issue 22; run of 2026-12-17, commit 08e3e43: 4.2 CPU s, no
  ngspice): the real judges on small inputs of ours just inside and just past each limit, one line per
  case. rc_cap (tests/cases/rc_edge): a net's C x 1.019/0.981 passes, x 1.021/0.979 fails naming that
  net alone, likewise around the 0.001 fF floor, a net missing or extra. Bench judges
  (checks/sim/judge.tcl, split from the ngspice runs; tests/cases/sim_edge): tie output 49/51 mV from
  its rail above and below at tt/ss/ff; diode clamp 1.01/0.99 uA and a clamp current the wrong way,
  blocking 0.99/1.01 nA either way at VGND and VPWR; decap C 1 % above/below cap_ff_min, leakage
  0.99/1.01 nA; GDI low/high/trip 29/31 mV off spec.tcl each way, the trip 0.101/0.099 V inside the
  window on each side, one corner off. Implant (generated GDS through implant_check.py): nsdm/psdm on
  every edge at 0.37/0.38/0.39 um and 5 nm inside/outside the edge, notches 0.2/0.37/0.38 um deep.
  Cell edges (through edge_check.py): each layer on each side edge (top and bottom: those without
  a rail) 5 nm short of its half spacing, at it, beyond it, across the edge; all layers at their half with one 5 nm closer; rails 5 nm taller
  or wider; the nwell band moved 5 nm, other nwell 0.630/0.635 um in. Both geometric checks: a MACRO
  without SIZE. Mutant: every expected verdict swapped fails every case. The mended implant check
  found steps in mux2tg_1's and tap_1's implants (mux2tg_1 beside its mirror: nsdm.1 and psdm.1 in
  the kit deck); cells/implant_edges.py now fills every such step.
- the chained GDI-MUX rows (checks/gdi_row/, reports/gdi_row.md; issue 13 part 3): 12 raw GDI
  stages (mux2gdi_1's two-transistor core, drawn by tests/cases/gdi_row/draw.tcl from our PCells)
  with its restoring inverter after every N = 1, 2, 3, 4 stages<!-- = in tests/cases/gdi_row/row.tcl -->, between taps: Magic full DRC per
  row, the KLayout deck, netgen LVS against a schematic written from the same description, the
  R+C transient at tt/ss/ff (swing after each stage, delay, energy), the paper's rule N = 0.2 VDD /
  Vdrop from the measured Vdrop, and the recommended N (computed in checks/gdi_row/report.tcl);
  mutants: no taps, an li1 spacing cut, a cut link, a moved link (its CPU seconds: build/runtime.md,
  stages gdi_row and check gdi_row).

    make -j2 build/res/gdi_row/report.res   # the rows, their checks and reports/gdi_row.md

- the Liberty's power and capacitance entries (checks/lib_entries/, issue 23)<!-- facts: checks/lib_entries/resim.tcl checks/lib_entries/mutant.sh -->: per combinational
  cell at tt and ss (mux4tg at drive 1 only) a bench of its own on the R+C netlist, every arc in
  every sensitising state off the table indices: VPWR energy of each half period less 1/2 C V^2
  against internal_power (bilinear, 5 % or 0.5 fJ), input charge per edge over VDD against the
  pin capacitances (3 %), a DC operating point per state with gmin 1e-15 against leakage_power
  above 0.1 nW (2 %); the committed lib/ against every row of
  ../shared/cases/c-lib-entries/points.tsv within the row's tolerance; mutants: a characteriser
  doubling internal energy and pin charge, a leakage x 2 edit, lib/ with each entry type x 2.
  What it measured and what it finds: checks/lib_entries/README.md.
- figures in the prose (checks/docs/docs.mk, section "Figures in the prose"): every figure of
  every prose file checked, a fact found in its file, or from a named run; mutants:
  tests/cases/docs/ (a stale Liberty, report, count or fact figure, an untagged one, a run naming
  no commit of the history must each fail).
- reports/verification.md: counts per check and the mutant table (no run times: those go to
  build/runtime.md, time per stage from checks/timed.sh).

## Sequential cells back: why they shorted in a block, and the cell-edge check

The run of 2026-12-16, commit b6fdb1f: the sequential cells (dffr_1, dffnr_1, dff_1, dlatn_1, icg_1, icg_4) were left out of the last
release because clktree with them gave 260 Magic and 73 KLayout errors, all at sequential cells.
The cause: the committed lib/octim_sc18.lef was stale. The seq layouts had grown (dffr_1 23.46 um,
dff_1 20.70, dlatn_1 13.34, icg_1 15.18, icg_4 15.64 um wide) while the LEF the block places by
still said 21.16 / 17.48 / 11.50 / 13.80 / 14.26 um, so every sequential cell overlapped its right
neighbour by 1.4-3.2 um. clktree with that LEF reproduces the 260 / 73 errors; with the LEF
regenerated from the same layouts it is clean. The glitch-free clock muxes (section "Glitch-free
clock mux" below) and the gcd flow on the ORFS platform (flow/gcd.mk, reports/gcd.md) are back too.

`checks/cells/edge_check.py` (checks/cells/edges.mk) now catches this before a block: in every
cell's GDS every diff, tap, poly, npc, li1, met1 and met2 shape lies at least half its layer's
spacing inside the four edges of the cell's SIZE in the committed LEF (top and bottom since issue
22: the rows above and below face the cell across the shared rail); the met1/li1 rails
and the nwell band (drawn past the edges so neighbours merge) are the only shapes that may reach
the edge, and near an edge the nwell must be exactly the template's band. Cut layers lie inside
their metals with enclosure, and implants have their own policy (implant_check.py). The values come
from pcells/rules.tcl and the template (checks/cells/edge_rules.tcl). Mutants in `make check`:
dffr_1 with last round's stale SIZE, and an li1 shape of inv_1 moved to 0.055 um<!-- = in checks/cells/edges.mk --> from its edge.

It also found a real edge fault (run of 2026-12-16, commit 0d10132): the sequential placer's first
gate contact got Magic's npc (grown 0.1 um around the contact, from the tech's cifoutput) 0.095 um
from the left edge, under half of npc.2 (0.27 um); pcells/sc_seq.tcl now starts the first gate so
that npc keeps 0.135 um (dff_1 mirrored beside dffnr_1, left edge to left edge: 2 npc.2 errors in
the KLayout deck before, 0 after). The check cost about 8 CPU s with its two mutants.

## Characterisation tables, speed and the check against the kit

<!-- facts: char/tables.tcl char/char.tcl -->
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

Throughput at tt (run of 2026-12-16, commit d63719d; each run's in build/reports/char_throughput.md): 4.1 table points per CPU second before, 11.0-12.7 after on the 7 x 7 tables
(12.1 on the old 5 x 5 points), within the fast settings' limits against the reference.

## Run time (issue 11)

Where a run's time goes: build/runtime.md (every recipe's CPU and wall time, by checks/timed.sh as
make's SHELL); the measured runs are in reports/runtime.md. What this round changed, each measured
against the bench it replaced (each item names its run):

- every ngspice bench uses KLU as its linear solver (`.option klu` in char/bench.tcl's header): on
  the R+C netlists Sparse 1.3 spent half of each Newton iteration in factorisation (run of
  2026-12-16, commit bb9b324, as the next two items); mux4tg_16's characterisation at tt went 282 -> 148 CPU s with every table entry equal within 1e-4 relative;
- the comparison benches (run of 2026-12-16, commit bb9b324; checks/sim/compare.tcl, compare_dcd.tcl) keep a 1 ps print step but let
  ngspice step up to 10 ps (they were bounded at 1 ps): mux4tg_1 95 -> 12 CPU s, every figure
  within 1.1 % (the printed rounding); the multi-input functional sims step up to 20 ps (they only
  read settled levels; the one-input cells whose delays go to reports/cells.md keep 2 ps):
  mux4tg_1 65 -> 10 CPU s; the re-simulation bench steps up to 5 ps (within 1 % of the 1 ps bench
  on five cells at tt/ss), and reads the cell's own characterised group, so a one-cell edit
  re-simulates that cell only;
- the kit's KLayout deck runs once over every PCell case and once over every cell (run of
  2026-12-16, commit bb9b324; checks/drc/klayout_batch.sh: the layouts side by side 20 um apart in one GDS; the deck reports
  each marker in the cell it lies in, so it goes to that layout's result line): 231 + 228 CPU s
  for 111 start-ups of the deck became about 16; a mutant puts a damaged case among healthy ones
  and requires it alone to fail;
- a block depends on the cells it uses (an edit of a cell clkgrid does not use leaves clkgrid be);
- the blocks (issue 19; run of 2026-12-17, commit bebcce3): OpenROAD's pin access took 12-180 CPU s for one instance of a clkmux2gf
  or mux4tg cell alone (clkmux2gf_16 180), whose LEF pins were whole nets spanning the cell (RESET_B
  of clkmux2gf_16: 43 rectangles over 108 um); a pin wider than a row now keeps the shapes joined
  to its label and the rest of its net is OBS (views/mklef.tcl, checks/views/lef_shapes.tcl):
  clkmux2gf_16 alone 8 CPU s. Placement keeps one site free beside each cell and global routing
  leaves met1 to the cells' own met1; the LVS extraction of a block computes no parasitics (the
  same netlist; clkgrid's Magic step 214 -> 60 CPU s, gcd's 197 -> 25). Measured side by side, 2
  cores each (taskset, a loaded 8-core machine), the blocks' targets: 2159 -> 715 CPU s. clkgrid:
  pin access 519 -> 85, detailed routing 910 -> 393 (violations after passes 0-3: 1696, 904, 882,
  47 -> 1080, 436, 382, 16; the stubborn-tile pass 581 -> 218), OpenROAD + Magic 1629 -> 542;
  clktree: pin access 368 -> 83, OpenROAD + Magic 471 -> 113; KLayout DRC, LVS and STA 59 -> 61;
- determinism (run of 2026-12-16, commit 2f23871): Magic's parasitic values move in their last printed digit between two extractions
  of the same layout, and the adaptive benches amplified that (a mux4tg_1 internal-power entry
  1.1 % apart, failing the committed-Liberty check on a clean clone); every bench's netlist copy
  keeps 3 significant digits of each R and C (char/bench.tcl), and two extractions then give
  byte-identical Liberty groups. The glitch-free muxes' running bench (char/clkmux_bench.tcl
  clkmux_run, now for the kit cells' comparison only) steps at most 20 ps (at 0.5 ns its figures
  moved 2 % between extractions and its internal power was 15 % off);
- the same Liberty on every machine (run of 2026-12-16, commit 474a11b): glibc picks an FMA/AVX2 variant of exp, log and pow on CPUs
  that have them, whose last bit differs from the baseline's; the benches carried that to the 4th
  digit (63 of 192 cell-corner groups changed with those features hidden from glibc, and the CI
  machine's Liberty differed from ours beyond the 1 % equality then in force; the equality is exact
  since issue 22). Every bench pins glibc's baseline
  variant for its ngspice (`bench_libm_baseline` in char/bench.tcl, through GLIBC_TUNABLES);
  char/libm_check.sh in `make check` shows three groups byte-identical with FMA/AVX2 hidden, and
  the native variant (its mutant) changing them. The run time did not move (mux4tg_16 tt 181 /
  190 s, clkbuf_16 4.8 / 4.3 s with / without);
- `checks/timing/measure.sh make|check|edit DIR` measures the three run-time targets on cores 0
  and 1 (make_2core, ci_2core, edit_recheck in checks/targets.tcl); CI measures ci_2core itself
  only on a 2-core machine, so on a larger one the unmet list shows the three as not measured and
  reports/runtime.md holds the hand measurements.

## The 60-minute bound on 2 cores (issue 19): not met

Figures in this section: run of 2026-12-17, commit 1539ef0, unless named otherwise.

Stated plainly: `make check` from a clean clone does not end within 60 minutes on 2 cores. The
last measurement, `CI=true taskset -c 2,3 bash .ci/run` on a clean clone of 1539ef0 (the shared
folder beside it; another 2-core run on two other cores of the 8-core machine for its first 22 minutes),
took 70.1 min: 8280 CPU s in its recipes, two recipes running for all but 17 s of it (the wall
time is the CPU time over two), every test passed (2045 passed) and `.ci/run` ended `FAIL ci_time
2core: make check took 70.1 min on 2 cores, over the 60-minute bound`, exit 1. The same
measurement of be94e32, the round's first change, took 83.0 min (run of 2026-12-17, commit
be94e32: 9771 CPU s); stop 17's of 9ffc931, with less work to do, 80.0 min (reports/runtime.md).
To end in 60 minutes the same checks must fit in about 7200 CPU s. What `.ci/run` does about it:

- on a 2-core machine (nproc 2, e.g. `taskset -c 0,1 .ci/run`) a `make check` longer than 60
  minutes is a failure: `FAIL ci_time 2core: ...`, counted in the last line, and the exit status is
  1, whatever the tests said; under 60 minutes it prints `PASS ci_time 2core`;
- on any machine it prints the recipes' CPU seconds (build/times/log) over 2 cores, a lower bound of
  the 2-core time, and keeps it in build/measured/ci_2core_cpu: the target ci_2core_cpu (<= 60 min)
  puts it in the unmet list of every run.

Where the time goes (that run's build/runtime.md, CPU s): characterisation of the 64 cells at
three corners 4241 (the four mux4tg drives 1747 of it, every sensitising state's tables; the
glitch-free muxes 540; the flops, latches and clock gates 652), the characteriser on kit cells 488,
the blocks 407, view checks and re-simulations 401, the glitch-free sweeps 373, gcd on two ORFS
platforms 302, the characteriser's accuracy checks 296, comparison benches 272, functional
simulations 230, cell builds 202, everything else about 1070.

What this round cut (char/README.md "Speed" has the measurements): every table point now runs with
breakpoints only where its output edges are expected; the first slew of every table used to run
with a fine step over its whole window (25-52 % of a cell's time steps), and every input held at a
level used to put a breakpoint at each nanosecond of the transient. Time steps of mux4tg_16 at tt:
483 914 before (run of 2026-12-17, commit c169ced), 244 673 after both (run of 2026-12-17, commit
985620f); the characteriser stays within 1 % of its 1 ps reference (char_speed). Characterisation
took 5838 CPU s in the be94e32 run and 4241 in this one; the machine's load moves such figures
(the glitch-free muxes' characterisation, whose code did not change, took 692 and 540). None of
the checks was dropped or made to test less. Left to reach the bound, about 1100 CPU s: the
stepping changes tried beyond these failed the characteriser's accuracy check (char/README.md);
not yet tried are a pass's repeated half (an edge whose state an earlier pass of the arc already
ran: 36 of 498 halves), one probe per arc instead of per pass, and the breakpoint scheme in the
sequential characteriser (fixed 10-20 ps steps) and the glitch-free table bench.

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

## R+C simulation netlists

Every ngspice bench (functional sims, GDI swing, characterisation, re-simulation, the kit
comparison) reads `build/cells/<cell>/<cell>_pex.spice` (kit cells: `build/kit/<cell>/`), an R+C
netlist: Magic `extresist` resistors (li1, met1, met2, poly, diffusion, contacts) with the
capacitance of the C-only extraction `<cell>_c.spice` spread over each net's sub-nodes
(pcells/rcnet.tcl; Magic's raw R+C netlist double-counts substrate C and drops internal coupling
C). Resistors below 5 ohm<!-- = in pcells/rcnet.tcl --> and C pieces below 0.05 fF<!-- = in pcells/rcnet.tcl --> are merged. `make check` runs checks/rc/ per cell with devices and per extracted kit cell:
each net's total C within 2 %<!-- = in checks/rc/rc_check.tcl --> of the C-only netlist (`rc_cap`), a resistor on every multi-contact
signal net and the same devices (`rc_res`); mutants (R removed, one net's C doubled) must fail.
The netlist does not depend on the order Magic writes its lines in (pcells/rcnet.tcl sorts every
input before the merge: a GDI row's capacitors landed on other sub-nodes in two runs, and
reports/gdi_row.md moved in its last digit): `rc_order` merges every cell's and GDI row's inputs
again reversed, with each R and C's ends swapped, and requires the same file (the merge before
this change fails it on mux4tg_1 and gdirow_4).

Measured when the R+C netlists came in (run of 2026-12-16, commit faa8979; not remade by `make
check`): merging kept delays within 0.7 % of the unmerged netlist and made ngspice 3x faster;
against C-only, every Liberty table entry at tt moved by +2.6..+61 % in delay (per-cell medians
+7..+28 %) and +3.7..+41 % in transition (medians +10..+31 %). Details: cells/README.md,
"Simulation netlists: R+C".

## Sequential characterisation (char/seqchar.tcl)

Flops, latches and clock gates (spec `kind seq`) are characterised by `char/seqchar.tcl` (char/char.tcl, via char/seq.tcl,
hands them over): one ngspice process per cell and corner, driven through a pipe (`ngspice -p`),
because each step of a constraint search needs the previous result. It writes the Liberty group
(ff / latch group, or `clock_gating_integrated_cell : "latch_posedge"` with a statetable and the
clock-gate pin attributes), all raw figures (`<cell>.lib.dict`) and the CPU seconds (`.lib.cpu`).
- clock->output (and latch D->Q, reset->Q) NLDM delay, transition and internal energy over<!-- facts: char/seqchar.tcl char/tables.tcl -->
  char/tables.tcl's slews x loads; the energy of an arc is less the related pin's own energy with
  the output static (counted once, by the pin's internal_power).
- input pin power and capacitance (charge per edge / VDD) with the output static, averaged over every<!-- facts: char/seqchar.tcl -->
  state of the cell's model in which toggling the pin leaves the output alone (so CLK power is "D
  static"); tables over the three constraint slews (pin power hardly depends on the slew).
- leakage per state: a Tcl model of the cell (char/seqbench.tcl) finds every reachable state and a<!-- facts: char/seqchar.tcl -->
  tour through them; each state is held 50 us with 1 us steps (nodes of a held state settle over
  microseconds) and the VPWR current is averaged; abstol 1e-15 A for that run.
- setup, hold (rise and fall), recovery, removal: 3 x 3 tables (first, middle, last slew for<!-- facts: char/seqchar.tcl -->
  clock and data) and min pulse width (3 clock slews). Criterion: an output that must switch
  reaches its value with a delay at most 10 % longer than with the constraint relaxed (the kit's
  violation_delay_degrade_pct); an output that must hold (latch hold, a gated clock, removal) moves
  less than 10 % of VDD. Search (fewer, smarter trials): the guess at a table point is the row
  above shifted by this row's first value, and the bracket grows from it by 5 ps (doubling; 20-30
  ps from a neighbour when there is no row above); inside the bracket a secant (Illinois) on the
  push-out margin when both ends carry one, else the midpoint; stop at 5 ps. The kit cells the
  validation does not need (dfrtn_1, dlxtn_1, dfxtp_1) run a `cmp` mode with only the comparison's
  figures. The CPU of the whole sequential part is measured by checks/seq/seq_cpu.tcl in every run
  (target seq_cpu in checks/targets.tcl; the value in build/measured/seq_cpu and the unmet list).
  Why 3 x 3: the constraint surfaces are smooth and nearly linear in each slew (kit tables), and
  the searches are most of the run time (below).
- Re-simulation (char/verify_seq.tcl, through char/verify_arc.tcl): the larger setup table<!-- facts: char/verify_seq.tcl char/verify_arc.tcl checks/views/seq_mutant.tcl tests/cases/lib_edge/resim.tsv -->
  re-measured at the off-index point midway between the 2nd and 3rd index; the interpolated table
  within 10 % of the re-measured value, either way (until issue 22 the 10 % was of the table, which
  let a table 11 % high pass). Mutant: the setup tables moved (x 0.5 - 50 ps) must fail it; at
  the limit (tests/cases/lib_edge/resim.tsv): dff_1's setup tables at tt 11 % above or below the
  re-measured setup fail, 9 % pass. The hold tables are not re-measured.
- Kit comparison (reports/seq_vs_kit.md) and validation (reports/char_vs_kit_seq.md): the same
  characteriser on the kit cells extracted in build/kit (char/seq_kit.tcl lists them, the spec each
  would have, and its counterpart of ours). `make seq-validate-corners` adds ss and ff validation
  runs into reports/char_vs_kit_seq_corners.md (make check runs tt).

Measured when the search came in (run of 2026-12-16, commit b6fdb1f; not remade by `make check`):
dffr_1 at tt took 316 trials for 54 constraint values and 9 pulse widths, constraint part 99.5 ->
61 CPU s against the plain bisection, every value within 3.3 ps of it. The sequential part's CPU in
the run of 2026-12-16, commit 0d10132: 1895 s, of which characterisation 1444 (tt 445, ss 532, ff
459; dffr_1 and dffnr_1 about 130-165 s per corner each), functional simulation 122, kit extraction
and benches 232, checks 97; the searches were 60 % of the run time, and a 7 x 7 table would have
cost 5 times as much.

## Data cells and the synthesis check

Besides the clock cells, the library holds plain data cells (no `is_clock_cell`, so OpenROAD's
resizer takes `buf_k` for signal repair): `inv_1/2/4`, `buf_1/2/4/8`, `nand2_1/2`, `nor2_1/2`,
`and2_1`, `or2_1`, `aoi21_1`, `oai21_1`, `xor2_1`, `xnor2_1`, an antenna diode `diode_1` (LEF
CLASS CORE ANTENNACELL, pin DIODE) and decoupling cells `decap_4/8` (LEF CLASS CORE SPACER). The
gates come from one series/parallel generator (pcells/sc_logic.tcl), sizes and nets read from each
schematic; the sizing rule is in cells/README.md. Each gets the checks every cell gets (DRC both
tools between taps, LVS, extracted simulation at tt/ss/ff, abutment array, views, datasheet); the
diode is checked for clamping (a current flowing out of the pin) and blocking current at VGND and at VPWR, the decaps for VPWR-VGND capacitance (mutants:
the netlists without their devices must fail).

`checks/synth/synth.mk`: Yosys `synth; abc -liberty lib/<tt>.lib` (clock cells and
muxes dont_use) maps tests/cases/synth/alu16.v (a 16-bit ALU; its cell count is in the result line
`synth_map alu16`) with no generic cell left; a SAT miter proves the mapped netlist (with lib/octim_sc18.v) equal to the RTL, and a
netlist with one cell swapped (NAND2<->NOR2, AND2<->OR2, AOI21<->OAI21) must fail the proof.
OpenROAD's `repair_design` (max fanout 4) on the placed netlist must insert `buf_k` cells; with
the data buffers dont_use it must stop with RSZ-0022.

    make -j2 build/res/synth/alu16.res build/res/synth/alu16.repair.res build/res/harness/synth_repair.alu16.res
## Using the library

This release has clock cells, data buffers, logic gates, ties, taps, fill, decap, the antenna
diode and the sequential cells (dffr_1, dffnr_1, dff_1, dlatn_1, icg_1, icg_4): Yosys `abc -liberty`
maps logic onto it and `dfflibmap` / `clockgate` map flops, the latch and the clock gate
(checks/views/seq_map.sh). ORFS's own gcd runs on the ORFS platform in `make check` (reports/gcd.md).

The views a flow needs are committed under lib/ (small text); the cell GDS is built by `make cells`
into build/cells/<cell>/<cell>.gds (one flat GDS per cell, never committed).

<!-- facts: template/template.tcl -->
| file | what | Yosys | OpenROAD / ORFS | LibreLane |
|---|---|---|---|---|
| lib/octim_sc18__tt_025C_1v80.lib (and ss_100C_1v60, ff_n40C_1v95) | Liberty per corner | `dfflibmap -liberty`, `abc -liberty` | `read_liberty`, LIB_FILES | LIB |
| lib/octim_sc18.lef | cells and the SITE octim_sc18_site (0.46 x 6.12 um) | | `read_lef` after the kit's tech LEF, SC_LEF | CELL_LEFS |
| lib/octim_sc18.v | behavioural models (`USE_POWER_PINS` adds the supplies) | simulation, equivalence | | CELL_VERILOG_MODELS |
| lib/octim_sc18.cdl | schematic netlists of every cell (from the xschem truth, views/cdl.sh) | | CDL_FILE | CELL_CDLS |
| build/cells/*/octim_sc18__*.gds | layouts | | GDS_FILES | CELL_GDS |
| flow/platforms/octim_sc18/ | ORFS platform | | PLATFORM_DIR | |
| lib/octim_sc18.librelane.yaml | LibreLane SCL variables (views/librelane.tcl) | | | merged into a design config |

Technology: the kit's tech LEF `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef`
(metal stack and vias; our SITE lives in lib/octim_sc18.lef), tracks as sky130hd (li1/met1/met2 from
template/template.tcl), RC as ORFS sky130hd.

**Yosys.** `read_verilog design.v; synth -top top; dfflibmap -liberty lib/octim_sc18__tt_025C_1v80.lib;
abc -liberty lib/octim_sc18__tt_025C_1v80.lib; opt_clean`. Keep the clock muxes (mux2tg/mux2ci/mux2gdi/mux2i/mux4tg)
out of data logic with `-dont_use` (they are clock cells). `make check` maps tests/cases/abc_equiv/alu.v
this way and proves the netlist equal to the RTL (checks/synth/abc_equiv.sh; a mutant must fail).

**OpenROAD-flow-scripts.** The platform lives outside ORFS; a design's config.mk names it:

    export PLATFORM     = octim_sc18
    export PLATFORM_DIR = /path/to/octim_sc18/flow/platforms/octim_sc18

and the unmodified ORFS Makefile runs from a build folder of yours, which receives every output:

    cd build/mydesign && make -f $FLOW_HOME/Makefile DESIGN_CONFIG=/path/to/config.mk WORK_HOME=. NUM_CORES=$(nproc)

<!-- facts: flow/platforms/octim_sc18/config.mk -->
(flow/designs/gcd_octim/config.mk is an example; flow/gcd.mk runs it.) The platform gives tie, fill,
tap and antenna-diode cells, MIN_BUF_CELL_AND_PORTS/ABC_DRIVER_CELL (buf_1), the latch and clock-gate
maps, the PDN (met1 rails as wide as the template's, met4 straps), taps at the template's pitch plus a
tap at any row end farther than half a pitch from the row's first/last tap, and a dont-use list: the
clock muxes (mux2tg/mux2ci/mux2gdi/mux2i/mux4tg) and three cells the router cannot reach cleanly,
aoi21_1, oai21_1 and buf_2 (their li1 inputs sit side by side on one met1 track). Yosys alone may
use all three; ORFS and the LibreLane exclude lists keep them out until their pins are redrawn.
Hold is repaired with a 0.1 ns margin (HOLD_SLACK_MARGIN): ORFS repairs at tt only.
CTS builds the tree from our clock buffers: CTS_BUF_LIST clkbuf_4 and `-wire_unit 27` (whole microns;
TritonCTS's default is 10 x the root buffer's height, 61.2 um on our rows, 27.2 um on sky130hd's).
ORFS's `make lvs` (KLayout) does not run as installed; use Magic extraction and netgen
(checks/block/lvs.sh, flow/gcd.mk).

Why, as measured on gcd (run of 2026-12-16, commit 5ed622d): the stagger leaves every other row's
start 29.4 um from its first tap, 7 LU.2 + 7 LU.3 Magic errors without the row-end taps; with
aoi21_1, oai21_1 and buf_2 gcd had 893 violations after the first detailed-routing iteration and
still 1 after six, about 190 CPU s, without them 0 after five, 89 CPU s. Without the hold margin
gcd's input paths missed hold at ss by 34 ps (clock insertion 0.52 ns against the SDC's 0.22 ns
input delay; run of 2026-12-16, commit 8f976ed); the clock tree came out the same with either
wire unit.

Clock power on gcd, what was tried (run of 2026-12-16, commit 5ed622d; placed or routed gcd, tt, the activity of
flow/gcd_sta.tcl; report_power's Clock group, sky130hd 0.945 mW routed): CTS_BUF_LIST clkbuf_4 gives
0.830 mW routed (0.88x; the wires are 141 of the 208 fF the tree drives, sky130hd's 79 of 170 fF: our
core is 4.4x larger, the flop alone 20.7 um wide); clkbuf_1 0.766 mW (0.81x) but 77 ps skew and 7 %
lower fmax than sky130hd; clkbuf_8 or clkbuf_16 in the list: TritonCTS builds from the larger buffer,
1.01-1.32 mW at placement; clock routing from met2 instead of met3: 0.824 mW; from met4: global routing
congested (GRT-0116); PLACE_DENSITY 0.8 instead of 0.6: 0.800 mW (0.85x) with fmax 332 MHz; sink
clustering size/diameter and wire unit: no change. Clock gating would need an RTL or ORFS change
(ORFS maps only OPENROAD_CLKGATE instances the RTL names) and OpenSTA's power report gives a gated
clock the clock's activity. Whether the gcd_clkpower target (checks/targets.tcl) is met now: the
unmet list of `make check`, and reports/gcd.md.

**LibreLane.** lib/octim_sc18.librelane.yaml holds the SCL variables (LIB per corner, CELL_LEFS,
CELL_GDS, CELL_CDLS, tie/fill/decap/welltap/diode cells, SYNTH_BUFFER_CELL, SYNTH_DRIVING_CELL,
CTS_ROOT_BUFFER/CTS_CLK_BUFFERS, PLACE_SITE, exclude lists) with paths relative to this repository;
merge them into your design config (flow/librelane_gcd.py does it for gcd) and run
`librelane --manual-pdk --pdk-root $PDK_ROOT --pdk sky130A config.yaml`. STD_CELL_LIBRARY stays the
PDK's default (LibreLane loads that library's settings from $PDK_ROOT, where octim_sc18 is not) and
every SCL variable is replaced. LibreLane reads the cell models only to blackbox them, and its
blackboxing breaks the flops' if/else bodies, so the config names port-only models
(lib/octim_sc18_bb.v, written by Yosys from lib/octim_sc18.v). Seen here (run of 2026-12-16, commit 74b5a4e, by hand, not
in `make check`: it costs more than 2 CPU minutes and LibreLane is not a project dependency):
librelane 3.0.12 installs from PyPI into a venv (`python3 -m venv build/llvenv &&
build/llvenv/bin/pip install librelane==3.0.12`) and takes ORFS's gcd (10 ns clock,
flow/librelane_gcd.py) on octim_sc18 from RTL to GDS in 170 s wall, 198 CPU s, with 0 detailed-routing
and 0 antenna violations, but its sign-off checks fail: Magic DRC 930 (met1.2 896, LU.2 17, LU.3 17),
KLayout DRC 360 (m1.2 179, m1.7 161, nsdm.1 20), 8 illegal overlaps, LVS 252 errors (44 unmatched
pins). Not analysed this round; LU.2/LU.3 and nsdm.1 are what the ORFS platform's tapcell.tcl fixes
(row ends without a tap, stacked boundary taps), which LibreLane's own tap insertion does not do.

<!-- facts: template/template.tcl $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef -->
**Rows of 6.12 um and sky130_fd_sc_hd's 2.72 um do not share a region.** OpenROAD places one row
height per core region: `initialize_floorplan -site octim_sc18_site -additional_sites unithd` stops
with `[ERROR IFP-0054] Site unithd height 2.72um is not a multiple of site octim_sc18_site height 6.12um`
(seen here). To use both in one die, harden the octim_sc18 logic as a block of its own (ORFS on this
platform, then its LEF/Liberty abstract, e.g. ORFS `make generate_abstract`) and place it as a macro in
an hd top level (or the reverse), or give each library its own power domain / region with its own
rows. The cells' rails (VPWR/VGND on met1, 0.48 um) and pin layers (li1) are those of sky130_fd_sc_hd,
so the same PDN straps and router settings serve both.

**gcd through ORFS** (`make check`, flow/gcd.mk, reports/gcd.md): ORFS's gcd RTL read in place, the
unmodified ORFS Makefile, our platform and sky130hd in the same make (`make -j2 gcd`), one core per
ORFS run, the same design settings on both (flow/designs/gcd_octim, gcd_hd: flat netlists, no
repair_timing after global routing, post-CTS setup repair without buffer moves, no metrics reports;
each config says why). On ours: 0 routing and 0 antenna violations, Magic's full DRC and the kit
KLayout deck clean on ORFS's GDS, netgen LVS of its Magic extraction matching the final netlist with
our schematics, OpenSTA on the SPEF at tt/ss/ff with every driver annotated and hold met; mutants: a
route log with 3 violations<!-- = in flow/gcd.mk --> and a post log with an antenna net, the netlist with two flops' D inputs
swapped, an STA log with a hold violation and one with an unannotated driver must each fail. The
figures are those of reports/gcd.md, which every `make check` rewrites (the current result is there,
not here); the run of 2026-12-17, commit aebac51 (the worst-state Liberty, the cut LEF) gave fmax
343.4 vs 298.2 MHz (1.152x), clock-network power 0.859 vs 0.937 mW (0.917x), core area 4.37x; the targets
gcd_fmax and gcd_clkpower (checks/targets.tcl) are judged in the unmet list of every `make check`,
and a run's CPU seconds go to build/gcd/runtime.md. First and last rows: OpenROAD's tapcell stacks
taps there over the next row's taps, whose implants then face at 0.26 um<!-- = in flow/platforms/octim_sc18/tapcell.tcl -->; the platform's
tapcell.tcl removes those stacked taps (those rows keep the inner rows' tap pitch) and adds a tap at
row ends left uncovered. Both gcd runs are flat (OPENROAD_HIERARCHICAL=0, so without ORFS's
SWAP_ARITH_OPERATORS, which needs the hierarchical mode): the LVS netlist must carry the supplies
into every cell.

With ORFS's own sky130hd gcd settings (hierarchical, operators swapped) an earlier run (run of
2026-12-16, commit b07c4ab; last round's settings and cells) gave sky130hd 361.1 MHz and
octim_sc18 304.8 MHz (0.84x): with those settings the fmax target would not have been met.

**Magic.** The PCells (pcells/pcells.tcl) need the kit's Magic technology; start Magic as

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc

then `source pcells/pcells.tcl`.

## The comparison's energy, duty cycle and plots (`make compare`, part of `make check`)

reports/compare_kit.md also gives, per cell and corner, E = E_int + E_drv (E_int: energy from VPWR
per 4 ns<!-- = in checks/sim/compare.tcl --> period less C_load VDD^2; E_drv: VDD x the charge the clocked data pin's driver gives per
period) and its ratio to the kit reference of the group (mux2_1, mux4_1, mux2i_1, clkbuf_16, or
the kit mux driving its clkbuf_16 at drive 16); the duty-cycle distortion |tpd_rise - tpd_fall| /
mean of every clock cell at its rated load (spec.tcl load_ff; checks/sim/compare_dcd.tcl, one
ngspice run per corner for all cells); and for the targets of checks/targets.tcl that it measures,
the best cell and figure, written to build/measured/<id> (a figure whose condition fails is written
with the condition, so it stays unmet). Plots of E against worst delay per class (drive-1 mux2,
mux4, drive 16; ours and the kit's) are drawn with **gnuplot** (Debian package gnuplot-nox,
installed by checks/tools.sh) into build/compare/e_vs_delay_*.png; they are not committed. Every
bench runs once per cell and corner (reports/cells.md reads clkbuf_16's figures from the same runs).


## Glitch-free clock mux (checks/formal/, checks/gf/)

<!-- facts: checks/gf/gfsweep.tcl checks/gf/gf.mk -->
`octim_sc18__clkmux2gf_1`, `_4`, `_16` (spec `kind clkmux`; cells/README.md says how they are
built and why their edges): `make check` adds the SymbiYosys proof on the drive-1 Verilog model
(checks/formal/formal.mk: no output change without an input clock change, no output phase shorter
than the shorter half period, a switch both ways covered, for any half periods 1..15 steps and
phases; the drive-4/16 models must be the same text but for the name) and its mutant (the model
without cross-coupling must fail); the transistor-level switch sweep on the C-extracted netlist at
tt, ss and ff (checks/gf/gf.mk: 10 ns / 7.3 ns clocks, drive 1 200 SEL toggles at chosen phases,
20 ps steps at the edges, scheduled by the cell's model so no slot waits for the worst switch;
drives 4 and 16 20 toggles at the sampling edges; runts, following within the latency bound, one
clock stopped) and its mutant (a plain mux must fail); the same function from kit cells through
a running bench (char/kit_gf.tcl); and reports/clkmux_gf.md.

Liberty groups (figures from the run of 2026-12-17, commit 0a26376) come from
char/clkmux.tcl (char/char.tcl routes kind clkmux there; char/README.md "Glitch-free muxes"):
CLK0->CLK / CLK1->CLK arcs with `when` !SEL / SEL (the arc of the selected clock once a switch has
completed: then a combinational path through the AOI22 and the output stage) as NLDM tables over
the library's slews and loads like every other cell's (7 x 7, cell_rise, cell_fall, rise/fall
transition, rise/fall power; loads up to CLK's max_capacitance, measured where the slower output
edge reaches 1.5 ns; max_transition 1.5 ns on every input), each entry the slower of the two
levels of the unselected clock (it moves the AOI's pull-up: clkmux2gf_1 tt CLK0->CLK rise 6 %
slower with CLK1 low, fall 10 % slower with CLK1 high); the unselected clock's own edges as that
pin's internal power `when` the other side is selected. The scalars they replace (one slew, one
load) were 24-61 % off the delay and 2.2-3.3x off the transition at 4x the rated load
(../shared/cases/c-gf-load); every row of that case is now within 6.5 % of what STA reads from the
tables. SEL and RESET_B are input pins without timing arcs or checks (the Liberty manual's way for
an input that the cell synchronises itself / an asynchronous clear whose timing is not checked: no
setup, hold, recovery or removal group, so STA neither times a path to them nor through them).
char/verify_clkmux.tcl re-simulates both arcs off the table indices with both clocks running
(within 10 %). The cells are wider than the tap pitch; in a block
flow/platform/wide_cells.tcl places them in their own rows before tapcell and puts a tap cell
against each side (clktree and clkgrid use all three).

