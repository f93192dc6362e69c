#!/bin/sh
# Schematic netlists of every cell for LVS (lib/octim_sc18.cdl): xschem's LVS netlist of each
# cells/<c>/<c>.sch (the truth), one .subckt per cell, in cell order; the absolute sch_path line
# becomes a path relative to the repository so the file is the same in every clone.
# usage: cdl.sh OUT.cdl WORKDIR CELL...
out=$1; w=$2; shift 2
RC=$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc
REPO=$(pwd)
mkdir -p "$w"
{
  echo "* octim_sc18 schematic netlists (CDL/SPICE) for LVS, generated from cells/*/*.sch by views/cdl.sh; do not edit"
  echo "* devices are SKY130 primitives (sky130_fd_pr__*) as X instances, W/L in um"
} > "$out.tmp"
for c in "$@"; do
  rm -f "$w/$c.spice"
  xschem -n -s -q -x --rcfile "$RC" --tcl "set lvs_netlist 1; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$REPO/pcells" \
    -o "$w" -N "$c.spice" "cells/$c/$c.sch" </dev/null > "$w/$c.log" 2>&1
  if ! grep -q "^.subckt $c " "$w/$c.spice" 2>/dev/null && ! grep -q "^.subckt $c\$" "$w/$c.spice" 2>/dev/null; then
    echo "views/cdl.sh: cells/$c/$c.sch gave no .subckt $c (see $w/$c.log)" >&2; rm -f "$out.tmp"; exit 1
  fi
  echo >> "$out.tmp"
  sed "s#^\*\* sch_path: .*/cells/#** sch_path: cells/#" "$w/$c.spice" >> "$out.tmp"
done
mv "$out.tmp" "$out"
