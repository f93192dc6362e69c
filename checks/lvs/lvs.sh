#!/bin/sh
# usage: checks/lvs/lvs.sh LAYOUT.spice SCHEM.sch CELL OUTDIR
# Netlists SCHEM.sch with xschem (LVS mode) into OUTDIR/CELL_schem.spice, runs netgen LVS
# (kit setup, -json) and judges from the JSON only (checks/lvs/lvs_judge.py).
# Prints one line: "PASS lvs CELL" (exit 0) or "FAIL lvs CELL: <reason>" (exit 1).
set -u
if [ $# -ne 4 ]; then echo "usage: $0 LAYOUT.spice SCHEM.sch CELL OUTDIR" >&2; exit 2; fi
LAY=$1; SCH=$2; CELL=$3; OUT=$4
HERE=$(cd "$(dirname "$0")" && pwd)
REPO=$(cd "$HERE/../.." && pwd)
: "${PDK_ROOT:?PDK_ROOT not set}"
PDK=${PDK:-sky130A}
RC=$PDK_ROOT/$PDK/libs.tech/xschem/xschemrc
SETUP=$PDK_ROOT/$PDK/libs.tech/netgen/${PDK}_setup.tcl
mkdir -p "$OUT"
OUT=$(cd "$OUT" && pwd)
[ -f "$LAY" ] || { echo "FAIL lvs $CELL: layout netlist missing ($LAY)"; exit 1; }
[ -f "$SCH" ] || { echo "FAIL lvs $CELL: schematic missing ($SCH)"; exit 1; }
SNET="$OUT/${CELL}_schem.spice"
rm -f "$SNET" "$OUT/${CELL}_lvs.json" "$OUT/${CELL}_lvs.txt"
# subckt name = schematic root name (xschem rule)
SCELL=$(basename "$SCH" .sch)
timeout 120 xschem -n -s -q -x --rcfile "$RC" --tcl "set lvs_netlist 1; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$REPO/pcells" \
    -o "$OUT" -N "${CELL}_schem.spice" "$SCH" </dev/null >"$OUT/${CELL}_xschem.log" 2>&1
if [ ! -s "$SNET" ] || grep -q '^?' "$SNET"; then
    echo "FAIL lvs $CELL: schematic netlist (xschem failed, see $OUT/${CELL}_xschem.log)"; exit 1
fi
timeout 300 netgen -batch lvs "$LAY $CELL" "$SNET $SCELL" "$SETUP" "$OUT/${CELL}_lvs.txt" -json \
    </dev/null >"$OUT/${CELL}_netgen.log" 2>&1
# netgen writes the JSON beside the report with the .json suffix
exec python3 "$HERE/lvs_judge.py" "$OUT/${CELL}_lvs.json" "$CELL"
