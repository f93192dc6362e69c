## Runtime

Measured from clean clones with `.ci/run` (make -j`nproc` check). Time per stage of any run:
build/runtime.md (checks/timed.sh logs every recipe's CPU and wall time; checks/runtime.tcl sums
them per stage and prints the table at the end of `make check`).

| run | tree | cores | wall | CPU (user + sys) | result |
|---|---|---|---|---|---|
| stop 8 (before this round) | 31 cells, 5 x 5 tables, C-only netlists | 2 (`taskset -c 0,1`) | 2393 s | 77.3 min user | 663 passed |
| this round, 2026-12-16 | 61 cells incl. the sequential ones, gcd on two ORFS platforms (59167dc) | 6 (`taskset -c 2-7`, other work on the other cores) | 30 min 18 s | 174.5 min | views stale, seq/gcd DRC failures |
| this round | the same tree | 2 (`taskset -c 0,1`) | stopped after 61 min, not finished (it was at the abutment array, after all characterisation) | - | - |
| this round, final tree | 55 cells (no sequential cells, no gcd), R+C netlists, 7 x 7 tables (056c8f4) | 8 | 21 min 3 s | 160.8 min (9623 CPU s by stage) | 1211 passed, 4 failed (Liberty equality byte by byte; fixed in 7c7d978: 1215 passed, 0 failed) |

The 2-core time of the final tree was not measured. Its CPU time, 9623 s by stage, is more than
80 minutes of two cores even with no idle core, so the final tree does NOT meet the 60-minute
bound on 2 cores (nor the 45-minute target; `ci_2core` stays in the unmet list).

Where the time goes (final tree, 8 cores, CPU s): characterisation 3422 (tt/ss/ff, 55 cells, 7 x 7
up to max_capacitance, 6713 points per corner at 7.3 points per CPU s: 921 / 908 / 920 CPU s,
mux4tg_16 about 200 s each), the kit comparison 2639 (143 bench runs; the kit mux4_1 -> clkbuf_16
cascade alone about 170 s per corner), functional simulation 1066, the two blocks 576, kit
characterisation for the characteriser check 436, views (re-simulation) 463, PCell and cell checks
418, the characteriser speed check 184.

Characterisation throughput: the old characteriser gave 4.1 table points per CPU s (tt, 31 cells,
5 x 5, C-only); the new one 12.1 on the same points (C-only), 7.3 on the R+C netlists at the new
7 x 7 indices (char/README.md). R+C alone makes a cell's characterisation 1.15-1.4 x slower
(clkbuf_16 20 -> 23 s, mux2tg_1 33 -> 38 s, mux4tg_16 168 -> 236 s, cells/README.md).

Not measured this round: the one-cell re-check time.
