## Runtime on 2 cores

Measured from a clean clone with `taskset -c 0,1 bash .ci/run` (make -j2 check) on 2026-12-16:
1302 s (21.7 min), 578 passed, 0 failed, for commit "Block: OpenROAD place and route ..." (the
next commit added nine mutant tests, about half a CPU-minute). The machine was also running
other work during the measurement. The budget is 60 minutes.
