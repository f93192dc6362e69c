#!/bin/sh
# Self-test of the LVS check without our PCells: hand-made ext2spice-like layout netlists
# (checks/lvs/fake_ext2spice.tcl) against schematics from checks/lvs/mksch.tcl.
# Everything goes to build/lvs_selftest/. Exit 1 if any expectation is not met.
set -u
cd "$(dirname "$0")/../.."
D=build/lvs_selftest
rm -rf "$D"; mkdir -p "$D"
fails=0
# mk NAME "device dicts"   (writes $D/NAME.tcl)
mk() { printf 'dict create devices {\n%s\n}\n' "$2" > "$D/$1.tcl"; }
# run NAME LAYCASE SCHCASE EXPECT(PASS|FAIL) [REASON-substring]
run() {
    name=$1; lay=$2; sch=$3; exp=$4; want=${5:-}
    tclsh checks/lvs/fake_ext2spice.tcl "$D/$lay.tcl" "$name" "$D/${name}_lay.spice"
    tclsh checks/lvs/mksch.tcl "$D/$sch.tcl" "$D/$name.sch"
    line=$(checks/lvs/lvs.sh "$D/${name}_lay.spice" "$D/$name.sch" "$name" "$D/out"); rc=$?
    ok=1
    case "$exp" in PASS) [ $rc -eq 0 ] || ok=0;; FAIL) [ $rc -eq 1 ] || ok=0;; esac
    case "$line" in "$exp lvs $name"*) ;; *) ok=0;; esac
    if [ -n "$want" ]; then case "$line" in *"$want"*) ;; *) ok=0;; esac; fi
    if [ $ok = 1 ]; then echo "ok   [$exp${want:+ ~$want}] $line"; else echo "BAD  [$exp${want:+ ~$want}] rc=$rc $line"; fails=$((fails+1)); fi
}
mk nf1     '{name M1 flavour nfet_01v8 W 0.42 L 0.15 nf 1 nets {D d G g S s B b}}'
mk nf2     '{name M1 flavour nfet_01v8 W 0.5 L 0.15 nf 2 nets {D d G g S s B b}}'
mk nf2_w10 '{name M1 flavour nfet_01v8 W 0.55 L 0.15 nf 2 nets {D d G g S s B b}}'
mk nf2_l   '{name M1 flavour nfet_01v8 W 0.5 L 0.18 nf 2 nets {D d G g S s B b}}'
mk nf2_dg  '{name M1 flavour nfet_01v8 W 0.5 L 0.15 nf 2 nets {D g G d S s B b}}'
mk nf1_nf2 '{name M1 flavour nfet_01v8 W 0.25 L 0.15 nf 2 nets {D d G g S s B b}}'
mk nf4     '{name M1 flavour nfet_01v8 W 0.5 L 0.15 nf 4 nets {D d G g S s B b}}'
mk m2      '{name M1 flavour nfet_01v8 W 0.5 L 0.15 nf 1 m 2 nets {D d G g S s B b}}'
mk plvt    '{name M1 flavour pfet_01v8_lvt W 0.42 L 0.35 nf 2 nets {D d G g S s B b}}'
mk phvt    '{name M1 flavour pfet_01v8_hvt W 1.0 L 0.15 nf 1 nets {D d G g S s B b}}'
mk nlvt    '{name M1 flavour nfet_01v8_lvt W 0.55 L 0.15 nf 3 nets {D d G g S s B b}}'
mk pfet    '{name M1 flavour pfet_01v8 W 0.42 L 0.15 nf 2 nets {D Y G A S VPWR B VPB}}'
mk pfet_n  '{name M1 flavour nfet_01v8 W 0.42 L 0.15 nf 2 nets {D Y G A S VPWR B VPB}}'
mk stack   '{name M1 flavour nfet_01v8 W 0.42 L 0.15 nf 1 nets {D x G g1 S s B b}}
  {name M2 flavour nfet_01v8 W 0.42 L 0.15 nf 1 nets {D d G g2 S x B b}}'
mk stack_sw '{name M1 flavour nfet_01v8 W 0.42 L 0.15 nf 1 nets {D x G g1 S s B b}}
  {name M2 flavour nfet_01v8 W 0.42 L 0.15 nf 1 nets {D d G x S g2 B b}}'
mk stack_1 '{name M1 flavour nfet_01v8 W 0.42 L 0.15 nf 1 nets {D x G g1 S s B b}}'
run nf1      nf1  nf1      PASS
run nf2      nf2  nf2      PASS
run nf2_w10  nf2  nf2_w10  FAIL property
run nf2_l    nf2  nf2_l    FAIL property
run nf2_dg   nf2  nf2_dg   FAIL mismatch
run nf4      nf4  nf4      PASS
run m2       m2   m2       PASS
run nf2vsnf1 nf2  nf1_nf2  FAIL property
run plvt     plvt plvt     PASS
run phvt     phvt phvt     PASS
run nlvt     nlvt nlvt     PASS
run pfet     pfet pfet     PASS
run flavour  pfet pfet_n   FAIL devices
run stack    stack stack   PASS
run stack_sw stack stack_sw FAIL
run stack_1  stack stack_1 FAIL devices
echo "selftest: $fails unexpected"
[ $fails -eq 0 ]
