#!/bin/bash
# make's SHELL: runs each recipe line with bash and appends "target start end cpu_s" to
# build/times/log (the target comes from make as OCTIM_TARGET), so checks/runtime.tcl can report
# CPU and wall time per stage. The recipe's exit status is kept.
start=$(date +%s.%N)
/bin/bash "$@"; rc=$?
# children's user and system time (second line of `times`), in seconds
tf=$(mktemp); times > "$tf"
cpu=$(tail -1 "$tf" | awk '{ s = 0; for (i = 1; i <= 2; i++) { split($i, a, "m"); s += a[1] * 60 + a[2] } printf "%.2f", s }'); rm -f "$tf"
if [ -n "$OCTIM_TARGET" ] && [ -d "${OCTIM_TIMES:-build/times}" ]; then
    echo "$OCTIM_TARGET $start $(date +%s.%N) $cpu" >> "${OCTIM_TIMES:-build/times}/log"
fi
exit $rc
