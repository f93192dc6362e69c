#!/bin/sh
# Turn a drc_magic.txt (written by pcells/magic_util.tcl) into one result line; exits 0.
# usage: magic_res.sh DRC_MAGIC_TXT SUBJECT
f=$1; subj=$2
if [ ! -f "$f" ]; then echo "FAIL magic_drc $subj: no layout"; exit 0; fi
n=$(head -1 "$f" | awk '{print $2}')
if [ "$n" = "0" ]; then echo "PASS magic_drc $subj"; else
  echo "FAIL magic_drc $subj: $n errors ($(tail -n +2 "$f" | tr '\t\n' ' ;'))"
fi
