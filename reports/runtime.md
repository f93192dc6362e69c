## Runtime on 2 cores

Measured from a clean clone with `taskset -c 0,1 .ci/run` (make -j2 check) on 2026-12-16, commit
0b1355e (ff corner added; the next commit only reports the ff compare benches that this run
already ran): 2393 s (39.9 min), 663 passed, 0 failed; `time` gave 77.3 CPU-min user. The
machine ran other work on its other cores meanwhile. The budget is 60 minutes.
