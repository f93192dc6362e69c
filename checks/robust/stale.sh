#!/bin/bash
# Stale results must not pass: in a copy of the tree after a check (sources, lib/, build/lib and
# the view-equality results with their times kept), delete one committed Liberty file, edit one
# value in another and one LEF pin, and re-run the incremental equality checks with the real
# Makefile. Every damaged file must give a FAIL line and the summary must exit non-zero; the
# untouched files keep their PASS.
# usage: checks/robust/stale.sh OUTDIR DELETED EDITED_LIB LEF UNTOUCHED   (names under lib/)
out=$(realpath -m "$1"); del=$2; edl=$3; lef=$4; keep=$5; root=$(pwd)
rm -rf "$out"; mkdir -p "$out/tree/build/res/views"
tar -C "$root" --exclude=./build --exclude=./.git -cf - . | tar -C "$out/tree" -xpf -
cp -a "$root/build/lib" "$out/tree/build/lib"
cp -a "$root/build/tools.ok" "$out/tree/build/"
for f in "$del" "$edl" "$lef" "$keep"; do
    cp -a "$root/build/res/views/equal.$f.res" "$out/tree/build/res/views/" 2>/dev/null || { echo "FAIL robust_stale setup: no result build/res/views/equal.$f.res to start from"; exit 0; }
done
sleep 1   # the damage must be newer than the results
rm "$out/tree/lib/$del"
# one delay value: the first number of the first cell_rise values table
perl -0pi -e 's/(cell_rise\s*\([^)]*\)\s*\{.*?values\s*\(\s*"\s*)([0-9.]+)/$1.($2*2)/se' "$out/tree/lib/$edl"
# one LEF pin: the first RECT of the first PIN moved by 0.34 um in x
perl -0pi -e 's/(PIN\s+\w+.*?RECT\s+)([0-9.]+)/$1.sprintf("%.3f",$2+0.34)/se' "$out/tree/lib/$lef"
cmp -s "$root/lib/$edl" "$out/tree/lib/$edl" && { echo "FAIL robust_stale setup: the Liberty edit changed nothing"; exit 0; }
cmp -s "$root/lib/$lef" "$out/tree/lib/$lef" && { echo "FAIL robust_stale setup: the LEF edit changed nothing"; exit 0; }
# re-run: build/lib is taken as made (-o), so only results that depend on lib/ are remade
targets=$(for f in "$del" "$edl" "$lef" "$keep"; do echo build/res/views/equal.$f.res; done)
olds=$(for f in "$del" "$edl" "$lef" "$keep"; do echo -o build/lib/$f; done)
make -C "$out/tree" $olds $targets > "$out/make.log" 2>&1
(cd "$out/tree" && sh checks/summary.sh build/res > "$out/summary.log" 2>&1); src=$?
nf=$(grep -c '^FAIL views_equal' "$out/tree/build/res/views/"*.res | awk -F: '{s+=$2} END {print s}')
ok=1
for f in "$del" "$edl" "$lef"; do grep -q "^FAIL views_equal lib/$f" "$out/tree/build/res/views/equal.$f.res" || ok=0; done
grep -q "^PASS views_equal lib/$keep" "$out/tree/build/res/views/equal.$keep.res" || ok=0
if [ $ok -eq 1 ] && [ "$nf" -eq 3 ] && [ $src -ne 0 ]; then
    echo "PASS robust_stale lib: 3 FAIL lines (deleted $del, edited $edl, LEF pin moved in $lef), summary rc $src, $keep still PASS"
else
    echo "FAIL robust_stale lib: $nf FAIL lines, summary rc $src (see $out/tree/build/res/views, $out/make.log)"
fi
