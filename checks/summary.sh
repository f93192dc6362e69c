#!/bin/sh
# Count every result line under build/res (PASS/FAIL ...), list the failures, end with
# "N passed, N failed"; exit 1 when anything failed or nothing ran.
res=${1:-build/res}
all=$(find "$res" -name '*.res' 2>/dev/null | sort)
[ -n "$all" ] || { echo "no results under $res"; echo "0 passed, 1 failed"; exit 1; }
cat $all > "$res/all.txt"
p=$(grep -c '^PASS ' "$res/all.txt"); f=$(grep -c '^FAIL ' "$res/all.txt")
bad=$(grep -vc -E '^(PASS|FAIL) ' "$res/all.txt")
awk '{print $2}' "$res/all.txt" | sort | uniq -c | awk '{printf "  %-22s %d\n", $2, $1}'
grep '^FAIL ' "$res/all.txt"
if [ "$bad" -gt 0 ]; then echo "$bad malformed result lines:"; grep -v -E '^(PASS|FAIL) ' "$res/all.txt"; f=$((f + bad)); fi
tclsh checks/verification_report.tcl "$res/all.txt" > reports/verification.md 2>/dev/null || echo "verification report not written"
tclsh checks/runtime.tcl || echo "runtime report not written"
tclsh checks/unmet.tcl || echo "unmet list not written"
echo "$p passed, $f failed"
[ "$f" -eq 0 ] && [ "$p" -gt 0 ]
