#!/bin/bash
# Mutants of the Liberty-entry checks (issue 23); each prints one result line, PASS when the check
# caught the damage for the right reason.
#   mutant.sh char2 CELL CORNER   a copy of char/ whose char.tcl doubles every internal energy and
#                                 every pin charge (sed on the lines that compute them) characterises
#                                 CELL; checks/lib_entries/resim.tcl must fail on internal_power
#                                 and on the pin capacitance
#   mutant.sh leak2 LIB CELL CORNER   CELL's group of LIB with every leakage value doubled: resim.tcl
#                                 must fail on leakage_power
#   mutant.sh points KIND POINTS  a copy of lib/ with one entry type (power, cap, leakage) doubled in
#                                 every cell: checks/lib_entries/points.tcl must fail rows of it
out=build/harness/lib_entries
case "$1" in
char2)
    c=$2; k=$3; d=$out/char2.$k.$c
    rm -rf "$d"; mkdir -p "$d/char"
    cp char/*.tcl "$d/char/"
    # internal energy: `set ev [expr {...}]`; pin charge: the `... c$e]) / $vdd * 1e12}]` of each edge
    sed -i -E 's/^(\s*set ev \[expr \{)(.*)(\}\])\s*$/\12 * (\2)\3/; s/(c\$e\]\) \/ \$vdd \*) 1e12\}/\1 2e12}/' "$d/char/char.tcl"
    ne=$(grep -cE 'set ev \[expr \{2 \* \(' "$d/char/char.tcl"); nc=$(grep -c 'c\$e\]) / \$vdd \* 2e12}' "$d/char/char.tcl")
    if [ "$ne" -lt 1 ] || [ "$nc" -lt 1 ]; then
        echo "FAIL mutant_lib_entries_char2 cell/$c: the sed found $ne energy and $nc pin-charge lines in char/char.tcl (update checks/lib_entries/mutant.sh)"; exit 0
    fi
    if ! tclsh "$d/char/char.tcl" "$c" "$k" "$d/$c.lib" -spec "cells/$c/spec.tcl" -dir "build/cells/$c" > "$d/char.log" 2>&1; then
        echo "FAIL mutant_lib_entries_char2 cell/$c: the mutant characteriser failed ($(tail -1 "$d/char.log" | cut -c1-120))"; exit 0
    fi
    r=$(tclsh checks/lib_entries/resim.tcl "$d/$c.lib" "$c" "$k" "$d/resim")
    case "$r" in
      FAIL*internal_power*capacitance*) echo "PASS mutant_lib_entries_char2 cell/$c: energy x 2 ($ne line) and pin charge x 2 ($nc lines) caught ($(echo "$r" | cut -c1-200))";;
      *) echo "FAIL mutant_lib_entries_char2 cell/$c: not caught ($(echo "$r" | cut -c1-200))";;
    esac;;
leak2)
    lib=$2; c=$3; k=$4; d=$out/leak2.$k.$c
    rm -rf "$d"; mkdir -p "$d"
    n=$(tclsh checks/lib_entries/scale_lib.tcl "$lib" "$d/$c.lib" leakage 2 "$c") || { echo "FAIL mutant_lib_entries_leak2 cell/$c: scale_lib.tcl failed"; exit 0; }
    [ "${n:-0}" -gt 0 ] || { echo "FAIL mutant_lib_entries_leak2 cell/$c: no leakage value in $lib"; exit 0; }
    r=$(tclsh checks/lib_entries/resim.tcl "$d/$c.lib" "$c" "$k" "$d/resim")
    case "$r" in
      FAIL*leakage*) echo "PASS mutant_lib_entries_leak2 cell/$c: $n leakage values x 2 caught ($(echo "$r" | cut -c1-200))";;
      *) echo "FAIL mutant_lib_entries_leak2 cell/$c: not caught ($(echo "$r" | cut -c1-200))";;
    esac;;
points)
    kind=$2; pts=$3; d=$out/points.$kind
    rm -rf "$d"; mkdir -p "$d"
    entry=$(case $kind in power) echo internal_power;; cap) echo capacitance;; leakage) echo leakage_power;; esac)
    n=0
    for f in lib/*.lib; do
        m=$(tclsh checks/lib_entries/scale_lib.tcl "$f" "$d/$(basename "$f")" "$kind" 2) || { echo "FAIL mutant_lib_points $kind: scale_lib.tcl failed on $f"; exit 0; }
        n=$((n + m))
    done
    r=$(tclsh checks/lib_entries/points.tcl "$pts" "$d")
    rows=$(grep -v '^#' "$pts" 2>/dev/null | awk -F'\t' -v e="$entry" 'index($3, e) == 1' | wc -l)
    caught=$(echo "$r" | grep '^FAIL' | grep -o "$entry[^;]*(tolerance" | wc -l)
    if [ "$rows" -gt 0 ] && [ "$caught" -eq "$rows" ]; then
        echo "PASS mutant_lib_points $kind: $n numbers x 2 in lib/, all $rows $entry rows of $(basename "$pts") fail"
    else
        echo "FAIL mutant_lib_points $kind: $caught of $rows $entry rows caught ($(echo "$r" | grep -m1 '^FAIL' | cut -c1-160))"
    fi;;
*) echo "usage: mutant.sh char2 CELL CORNER | leak2 LIB CELL CORNER | points KIND POINTS" >&2; exit 2;;
esac
