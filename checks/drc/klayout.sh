#!/bin/sh
# Kit KLayout DRC deck (feol+beol+offgrid) on one GDS; prints one result line, exits 0.
# usage: klayout.sh GDS TOPCELL OUTDIR SUBJECT
gds=$1; top=$2; out=$3; subj=$4
mkdir -p "$out"; out=$(cd "$out" && pwd)
deck=$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc
if [ ! -f "$gds" ]; then echo "FAIL klayout_drc $subj: no layout"; exit 0; fi
klayout -b -r "$deck" -rd input="$gds" -rd top_cell="$top" -rd report="$out/klayout_drc.lyrdb" \
    -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1 > "$out/klayout_drc.log" 2>&1
if [ ! -f "$out/klayout_drc.lyrdb" ]; then echo "FAIL klayout_drc $subj: deck did not run (see $out/klayout_drc.log)"; exit 0; fi
n=$(grep -c "<item>" "$out/klayout_drc.lyrdb")
if [ "$n" -eq 0 ]; then echo "PASS klayout_drc $subj"; else
  rules=$(awk '/<item>/{i=1} i&&/<category>/{gsub(/.*<category>|<\/category>.*/,""); print; i=0}' "$out/klayout_drc.lyrdb" | sort | uniq -c | awk '{printf "%s%s x%s", s, $2, $1; s=", "}')
  echo "FAIL klayout_drc $subj: $n errors ($rules)"
fi
