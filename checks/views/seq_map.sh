#!/bin/bash
# Yosys recognises the sequential cells of a Liberty file: dfflibmap and clockgate on
# tests/cases/seq/seqmap.v must use every cell named. One result line.
# usage: checks/views/seq_map.sh LIB CELL...
lib=$1; shift
o=$(yosys -p "read_verilog tests/cases/seq/seqmap.v; synth -top seqmap; clockgate -liberty $lib; dfflibmap -liberty $lib; stat" 2>&1)
miss=""
for c in "$@"; do echo "$o" | grep -qE "^ +[0-9]+ +$c$" || miss="$miss $c"; done
if [ $# -gt 0 ] && [ -z "$miss" ]; then echo "PASS yosys_map seq: dfflibmap and clockgate use $*"
else echo "FAIL yosys_map seq: not mapped:${miss:- (no cells named)}"; fi
