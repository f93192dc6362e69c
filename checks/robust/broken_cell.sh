#!/bin/bash
# A cell whose build fails must give one FAIL line naming the cell, the file and the parameter,
# while the other cells still build. In a scratch tree (links to this repository's sources, a
# cells/ folder of its own) three broken copies of clkinv_1 are built by the real Makefile rule
# beside a good cell: a schematic W=abc, a missing symbol, a PCell refusal in the layout script.
# usage: checks/robust/broken_cell.sh OUTDIR   (one result line per case on stdout)
out=$1; root=$(pwd)
rm -rf "$out"; mkdir -p "$out/tree/cells"
for d in pcells template checks char views flow lib tests Makefile; do ln -s "$root/$d" "$out/tree/$d"; done
mkdir -p "$out/tree/build"; ln -s "$root/build/tools.ok" "$out/tree/build/tools.ok"
src=octim_sc18__clkinv_1
# the tap cell, the good cell and every file of cells/ that is not a cell folder (the build's scripts)
for c in octim_sc18__tap_1 $src; do ln -s "$root/cells/$c" "$out/tree/cells/$c"; done
for f in "$root"/cells/*; do [ -f "$f" ] && ln -s "$f" "$out/tree/cells/$(basename "$f")"; done
# copy the good cell under a new name, then damage it as the case says
mkcase() {
    local name=octim_sc18__broken_$1; local d="$out/tree/cells/$name"
    mkdir -p "$d"
    for f in "$root/cells/$src"/*; do
        b=$(basename "$f"); sed "s/$src/$name/g" "$f" > "$d/${b/$src/$name}"
    done
    echo "$name"
}
w=$(mkcase w);   sed -i '0,/ W=[0-9.]*/s// W=abc/' "$out/tree/cells/$w/$w.sch"
s=$(mkcase sym); sed -i 's#symbols/pfet_01v8.sym#symbols/pfet_01v8_xyz.sym#' "$out/tree/cells/$s/$s.sch"
p=$(mkcase pcell); printf 'octim::pc::fet {flavour nfet_01v8 W 1 L 0.15 nf 200}\n' > "$out/tree/cells/$p/$p.tcl"
cells="$w $s $p $src"
make -C "$out/tree" -k $(for c in $cells; do echo build/res/cells/$c.build.res; done) > "$out/make.log" 2>&1
mrc=$?
# case name, cell, what the line must name (file and parameter)
check() {
    local tag=$1 cell=$2 file=$3 param=$4
    local line; line=$(cat "$out/tree/build/res/cells/$cell.build.res" 2>/dev/null)
    if [[ $line == "FAIL build cell/$cell: "*"$file"*"$param"* ]]; then
        echo "PASS robust_build $tag: named ($line)"
    else
        echo "FAIL robust_build $tag: line '$line' does not name cell/$cell, $file and $param (make rc $mrc, $out/make.log)"
    fi
}
check schematic_value "$w" "cells/$w/$w.sch" "parameter W"
check missing_symbol "$s" "cells/$s/$s.sch" "parameter symbol"
check pcell_refusal "$p" "cells/$p/$p.tcl" "parameter nf"
g=$(cat "$out/tree/build/res/cells/$src.build.res" 2>/dev/null)
if [[ $mrc -eq 0 && $g == "PASS build cell/$src"* ]]; then echo "PASS robust_build others_build: $src built beside the broken cells, make rc 0"
else echo "FAIL robust_build others_build: '$g', make rc $mrc"; fi
