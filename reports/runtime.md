## Runtime

Figures in this section: measured runs, each named in its row or paragraph by its stop and commit
(the newest: the run of 2026-12-17, commit 1539ef0); this file is written by hand and `make check`
remakes none of it (a run's own times: build/runtime.md).

Measured from clean clones with `.ci/run` (make -j`nproc` check). Time per stage of any run:
build/runtime.md (checks/timed.sh logs every recipe's CPU and wall time; checks/runtime.tcl sums
them per stage and prints the table at the end of `make check`). The run-time targets (ci_2core,
make_2core, edit_recheck in checks/targets.tcl) are measured by hand with
`checks/timing/measure.sh check|make|edit DIR` on cores 0 and 1.

| run | tree | cores | wall | CPU (user + sys, by stage) | result |
|---|---|---|---|---|---|
| stop 8 | 31 cells, 5 x 5 tables, C-only netlists | 2 (`taskset -c 0,1`) | 2393 s | 77.3 min user | 663 passed |
| stop 15, final tree | 55 cells, R+C netlists, 7 x 7 tables (c87daea) | 8 | 21 min 3 s | 9623 s | 1215 passed (after a fix) |
| this round, same 55 cells after the bench changes below (1f5af2a) | 55 cells | 5 (`make -j5`, the machine shared with six other jobs) | 48 min 32 s | 5938 s | 1215 passed, 0 failed |
| this round, integrated tree (1b02ae5) | 64 cells (+ 6 sequential cells, 3 glitch-free muxes), gcd on two ORFS platforms, GDI rows | 2 (`measure.sh check`: `taskset -c 0,1`; a 6-core run on the other cores at the same time) | **61.4 min** (3679 s) | 7062 s | 1470 passed, 1 failed (a rules_vs_kit NOTE line, fixed in 26dfc7a) |
| this round, integrated tree (37356f9) | the same | 6 (`taskset -c 2-7`) | 20 min 36 s | 7043 s | 1470 passed, 1 failed (the glitch-free muxes' Liberty moved 2 % between two extractions: their bench's step bound, fixed) |
| this round (16294a5) | the same, 20 ps clkmux bench | 6 (`taskset -c 2-7`) | 23 min 23 s | 129.3 min user | 1470 passed, 1 failed (a mux4tg_1 internal-power entry 1.1 % off the committed one: Magic's parasitics move in their 7th digit between extractions; bench netlists now keep 3 significant digits, two extractions then give byte-identical Liberty) |
| this round, final tree (e003a1f) | the same, bench netlists to 3 significant digits | 8 | 17 min 26 s | 7654 s by stage (124.9 min user) | **1471 passed, 0 failed** |
| stop 16's CI (e003a1f, CI machine) | the same | CI's | 1188 s | 8800 s by stage | 1468 passed, 3 failed: the tt and ff Liberty regenerated there differed from ours beyond the 1 % equality (and the stale-result test, which the untouched ff file then broke) |
| stop 17, libm pinned (474a11b) | the same + char_libm | 6 (`taskset -c 2-7`; a 2-core run and six ORFS trials on the other cores) | 40 min 20 s | - | **1472 passed, 0 failed**; its Liberty byte-identical to the committed one |
| stop 17, order-independent R+C merge (9ffc931) | + rc_order (63 lines) | 2 (`measure.sh check`, nothing else running) | 80.0 min (4800 s) | 9456 CPU s by stage | **1535 passed, 0 failed**, exit 0; `git status` clean afterwards (its reports equal the ones committed from another build) and its Liberty byte-identical to lib/ |
| stop 25, first-slew breakpoints (be94e32) | 64 cells, every sensitising state's tables, glitch-free NLDM tables | 2 (`CI=true taskset -c 0,1 bash .ci/run` on a clean clone; another 2-core run on cores 2-3) | 83.0 min (4978 s) | 9771 CPU s (char 5838) | 2044 passed, 2 failed (char_libm's mutant, fixed in 1539ef0; `FAIL ci_time 2core`) |
| stop 25, held inputs off the breakpoints (1539ef0) | the same | 2 (`CI=true taskset -c 2,3 bash .ci/run` on a clean clone; the be94e32 run on cores 0-1 for its first 22 min) | **70.1 min** (4206 s) | 8280 CPU s (char 4241) | **2045 passed**, 1 failed (`FAIL ci_time 2core`); `git status` clean afterwards |

ci_2core (stop 17): **80.0 min (4800 s)** on cores 0 and 1 of a quiet machine for 9ffc931 (`checks/timing/measure.sh
check /work/m3`), over the 45-minute target and the 60-minute hard bound. The same tree used
9456 CPU s (by stage) there. CPU seconds on this machine move with its load: characterisation took
4712 CPU s in this quiet 2-core run, about 5100 s in a loaded 8-core one, and 3212 s in stop 16's
2-core run of 1b02ae5 (the glitch-free bench since then adds about 500); each run's stage table is
in its build/runtime.md (this one: char 4712, blocks 1285, view checks 551, gcd 388, glitch-free
checks 371). A 2-core run
started beside other work (474a11b, stopped after 89 min and 10166 CPU s) is not counted.
make_2core (stop 25): **38.5 min** for 1539ef0 (`checks/timing/measure.sh make /work/mk`: a clean clone,
`make -j2` on cores 0 and 1, every view; 4531 CPU s in its recipes, the characterisation most of
it; the edit_recheck measurement below ran on cores 2 and 3 for its first 4 minutes), against the
15-minute target.
edit_recheck (stop 25): **3.9 min** (232 s) for 1539ef0 in its clone after the 70.1-minute run (nand2_1's
layout script touched, `taskset -c 2,3 make -j2 check`: 2045 passed, 0 failed; the make_2core
measurement below ran on cores 0 and 1 meanwhile), against the 3-minute target.
edit_recheck (stop 17): **5.0 min** on cores 0 and 1 in the same tree after that run (`measure.sh
edit /work/m3`: nand2_1's layout script touched, `make -j2 check`: 1535 passed, 0 failed), against
the 3-minute target; stop 16 measured 7 min 50 s on the 55-cell tree.

Stop 16: ci_2core **61.4 min** on 2 cores for the integrated tree: over the 45-minute target and over
the 60-minute hard bound. The final tree adds the glitch-free muxes' finer bench (20 ps step
bound instead of 0.5 ns, about +450 CPU s over their 9 characterisation and 9 re-simulation
runs), so it is expected near 65 min on 2 cores; not measured again. make_2core: `make views` of
the integrated tree on 8 cores took 10 min 0 s wall and 65.5 min user CPU (3930 s), i.e. more
than 30 min of 2 cores, against the 15-minute target (not measured on 2 cores). edit_recheck:
a one-cell edit (nand2_1's layout script touched) re-checked in 7 min 50 s on cores 0 and 1 on
the 55-cell tree (blocks 634 of its CPU s); since then a block depends only on the cells it uses,
so an edit of a cell clkgrid does not use no longer reruns clkgrid (not measured again).

Tried in stop 17 to cut it, none kept (each measured on mux4tg_1 tt or the block logs):
ngspice `reltol` 1e-3 or 3e-4 instead of 1e-4 (84-87 CPU s against 90: tables up to 2.3 % apart),
a coarser print step (tstep_div 50 / 25: 89-90 s), OMP_NUM_THREADS=1 (no change), merging resistors
below 10 or 20 ohm instead of 5 (93 s against 104: tables up to 3.4 % apart), the glitch-free
muxes' bench at a 40-100 ps step bound instead of 20 ps (24-33 s against 49: clock transitions 3.5 %
off). The blocks' detailed router spends about 6 CPU min per block in pin access: `perf` puts it in
FlexPA's pattern checks (malloc/free of the DRC worker, per unique instance): one mux4tg_16 or
clkmux2gf instance alone takes 35-45 s (pins whose net runs the width of the cell: RESET_B has 44
rectangles over 103 um); the LEF's cut obstructions are not the cause (without them it was no
faster). clkgrid's router also spends 6 CPU min in a stubborn-tiles iteration for its last 17
met1 violations.

Where the time goes (2-core run of the integrated tree, CPU s by stage): characterisation 3212
(tt/ss/ff of 64 cells; the four mux4tg drives about 1430 of it on the 55-cell tree, the six
sequential cells about 1440, the glitch-free muxes about 330), the two blocks 1071 (clkgrid's
detailed router about 800, of which its pin-access analysis about 270), gcd on two ORFS platforms
385, the glitch-free sweeps and formal proof 342, views and re-simulation 338, the kit cells'
characterisation for the characteriser check 289, cell builds 216, the kit comparison 197,
sequential kit benches 141, the characteriser's accuracy check 127, functional sims 125, mutants
113.

What changed this round, each measured against the bench it replaced (README "Run time"):

| change | before | after | accuracy |
|---|---|---|---|
| KLU linear solver in every bench | mux4tg_16 tt char 282 CPU s | 148 | tables equal within 1e-4 relative |
| comparison benches: 10 ps step bound (was 1 ps) | mux4tg_1 bench 95 CPU s; stage 2639 (stop 15) | 12; stage 197-330 | every figure within 1.1 % |
| functional sims of multi-input cells: 20 ps step bound (was 2 ps) | mux4tg_1 65 CPU s; stage 1066 (stop 15) | 10; stage 125-202 | the same settled levels |
| re-simulation: 5 ps step bound (was 1 ps), the cell's own group | 1.5-3 x the CPU | - | within 1 % on five cells |
| the kit's KLayout deck once over all PCell cases and once over all cells | 231 + 228 CPU s (111 deck start-ups) | about 16 | the same result lines; mutant: a damaged case alone fails |
| blocks depend on the cells they use | every cell edit reruns both blocks | clkgrid only for its cells | - |

Characterisation throughput (build/reports/char_throughput.md by `make check`): the 7 x 7
points on the R+C netlists, 7.3 table points per CPU s in stop 15, with KLU measured per cell
(mux4tg_16 1.9 x, mux2tg_1 1.2 x).
