# KLayout batch script (our kit-copy cases, tests/cases/xor/cases.tsv): writes OUT holding one cell
# NAME made of the kit cell KIT (every layer of the kit's sky130_fd_sc_hd GDS) moved DX um right and
# DY um up (as ../shared/cases/c-kit-embed/make_case.py moves it up; turned by ORIENT about its
# origin, its box's lower-left corner goes where the unturned one's would be), plus 0.48 um met1
# and li1 rails on y = 0 and y = 6.12 (our row) over the cell's width.
# Options (-rd key=value):
#   dx=UM orient=R0|R90|R180|R270|MX|MY|MXR90|MYR90   (default 0, R0; MXR90: MX then R90)
#   beside=1    extra devices of ours (diff, poly gate, tap) left and right of the kit cell
#   drop=LAYER[,N[,small|large]]  the kit cell's N smallest (or largest) polygons on diff or poly
#               taken away (default 1, small)
#   stub=LAYER  a 0.3 um square of diff or poly added on a corner of the kit cell's largest
#               polygon of that layer (it merges with it: one of its polygons altered)
#   tap=F       a tap rectangle of F times the kit cell's diff+tap+poly area added inside the kit
#               cell's diff/tap/poly box (full box width, at its bottom): a mismatch of F exactly
# usage: klayout -b -r make_case.py -rd kit=KIT -rd name=NAME -rd dy=DY -rd out=OUT.gds [options]
import os, pya
P = globals()
src = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
ORIENTS = {"R0": pya.Trans.R0, "R90": pya.Trans.R90, "R180": pya.Trans.R180, "R270": pya.Trans.R270,
           "MX": pya.Trans.M0, "MY": pya.Trans.M90, "MXR90": pya.Trans.M45, "MYR90": pya.Trans.M135}
DIFF, TAP, POLY, LI1, MET1 = (65, 20), (65, 44), (66, 20), (67, 20), (68, 20)
lk = pya.Layout(); lk.read(src)
kc = lk.cell(kit)
ly = pya.Layout(); ly.dbu = lk.dbu
top = ly.create_cell(name)
um = lambda v: int(round(float(v) / lk.dbu))
t = ORIENTS[P.get("orient", "R0")]
kb0, kb = kc.bbox(), kc.bbox().transformed(t)
place = pya.Trans(um(P.get("dx", 0)) + kb0.left - kb.left, um(dy) + kb0.bottom - kb.bottom) * t
drop = (P.get("drop", "") + ",1,small").split(",")
kit_regs = {}
for li in lk.layer_indexes():
    info = lk.get_info(li)
    l = (info.layer, info.datatype)
    r = pya.Region(kc.begin_shapes_rec(li)).transformed(place)
    if l == {"diff": DIFF, "poly": POLY}.get(drop[0]):
        polys = sorted(r.merged().each(), key=lambda p: p.area(), reverse=(drop[2] == "large"))
        r = r.merged() - pya.Region(polys[:int(drop[1])])
    if l == {"diff": DIFF, "poly": POLY}.get(P.get("stub")):
        big = max(r.merged().each(), key=lambda p: p.area())
        q = next(big.each_point_hull())
        r = r + pya.Region(pya.Box(q.x - um(0.15), q.y - um(0.15), q.x + um(0.15), q.y + um(0.15)))
    kit_regs[l] = r
    top.shapes(ly.layer(info)).insert(r)
box = pya.Box()
for l in (DIFF, TAP, POLY):
    box += kit_regs.get(l, pya.Region()).bbox()
if "tap" in P:
    area = sum(kit_regs.get(l, pya.Region()).merged().area() for l in (DIFF, TAP, POLY))
    h = int(round(float(P["tap"]) * area / box.width()))
    top.shapes(ly.layer(*TAP)).insert(pya.Box(box.left, box.bottom, box.right, box.bottom + h))
if P.get("beside") == "1":
    pb = kc.bbox().transformed(place)
    assert pb.left >= um(1.2), "beside=1 needs 1.2 um free left of the kit cell's box"
    for x0 in (pb.left - um(1.2), pb.right + um(0.3)):
        top.shapes(ly.layer(*DIFF)).insert(pya.Box(x0, um(0.50), x0 + um(0.90), um(1.15)))
        top.shapes(ly.layer(*DIFF)).insert(pya.Box(x0, um(4.50), x0 + um(0.90), um(5.50)))
        top.shapes(ly.layer(*POLY)).insert(pya.Box(x0 + um(0.375), um(0.30), x0 + um(0.525), um(5.80)))
        top.shapes(ly.layer(*TAP)).insert(pya.Box(x0 + um(0.28), um(5.70), x0 + um(0.62), um(6.04)))
w = top.bbox().right
for y in (0.0, 6.12):
    b = pya.Box(0, um(y - 0.24), w, um(y + 0.24))
    top.shapes(ly.layer(*MET1)).insert(b); top.shapes(ly.layer(*LI1)).insert(b)
ly.write(out)
