#!/bin/sh
# One result line for a cell build (cells/build.tcl in Magic): PASS when every output the checks
# read exists, else FAIL naming the cell, the file and the parameter (from build_error) or the
# missing output and the first error in Magic's log.
# usage: cells/build_status.sh CELL DIR
cell=$1; d=$2
if [ -s "$d/build_error" ]; then
    echo "FAIL build cell/$cell: $(head -1 "$d/build_error")"; exit 0
fi
for f in $cell.gds $cell.spice ${cell}_pex.spice drc_magic.txt; do
    if [ ! -s "$d/$f" ]; then
        e=$(grep -m1 -iE "error|can't|invalid" "$d/magic.log" 2>/dev/null | cut -c1-200)
        echo "FAIL build cell/$cell: cells/$cell/$cell.tcl: no $f written (${e:-see $d/magic.log})"; exit 0
    fi
done
echo "PASS build cell/$cell: layout, GDS, LVS and simulation netlists, DRC between taps"
