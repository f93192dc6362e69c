# Implant edge policy of a cell's GDS (run after Magic writes it): an n+ or p+ implant (nsdm 93/44,
# psdm 94/20) that ends closer than the implant spacing (0.38 um, nsdm.2/psdm.2) to a cell edge is
# drawn out to that edge, as the kit's cells do, so that any two cells side by side either join
# their implants or keep them 0.38 um apart, and an empty site (0.46 um) between them never leaves
# a sliver. The extension stops at the other implant (they may touch, never overlap). Every edge of
# an implant facing a cell edge counts, not only each piece's bounding box (checks/cells/implant_check.py
# judges the same edges).
# usage: klayout -b -r implant_edges.py -rd gds=CELL.gds -rd cell=NAME -rd width=W -rd height=H (um)
import pya
SPACE = 0.38
ly = pya.Layout(); ly.read(gds)
top = ly.cell(cell)
dbu = ly.dbu
W = int(round(float(width) / dbu)); H = int(round(float(height) / dbu)); s = int(round(SPACE / dbu))
layers = {"nsdm": ly.layer(93, 44), "psdm": ly.layer(94, 20)}
regs = {k: pya.Region(top.begin_shapes_rec(l)).merged() for k, l in layers.items()}
for k, other in (("nsdm", "psdm"), ("psdm", "nsdm")):
    r = regs[k]
    add = pya.Region()
    # each side: the band within the spacing of the edge; every implant piece in it runs to the edge
    for band, grow in ((pya.Box(0, 0, s, H), "left"), (pya.Box(W - s, 0, W, H), "right"),
                       (pya.Box(0, 0, W, s), "bottom"), (pya.Box(0, H - s, W, H), "top")):
        for p in (r & pya.Region(band)).each():
            b = p.bbox()
            if grow == "left": add.insert(pya.Box(0, b.bottom, b.left, b.top))
            elif grow == "right": add.insert(pya.Box(b.right, b.bottom, W, b.top))
            elif grow == "bottom": add.insert(pya.Box(b.left, 0, b.right, b.bottom))
            else: add.insert(pya.Box(b.left, b.top, b.right, H))
    add = (add - regs[other]) - r
    if not add.is_empty():
        top.shapes(layers[k]).insert(add)
        regs[k] = (r + add).merged()

# the strips between a cell edge and every boundary edge of r facing it closer than s (not on it):
# a piece that touches the edge in one place can still step back from it in another (a notch, e.g.
# mux2tg_1's nsdm 0.145 um from its right edge over 0.29 um: nsdm.1 beside its mirror)
def notch_fill(r, W, H, s):
    add = pya.Region()
    for e in r.edges().each():
        x1, x2 = sorted((e.p1.x, e.p2.x)); y1, y2 = sorted((e.p1.y, e.p2.y))
        nx, ny = e.p2.y - e.p1.y, e.p1.x - e.p2.x   # the inside lies to the right of each edge
        if nx > 0 and 0 < x1 < s and y2 > y1: add.insert(pya.Box(0, y1, x1, y2))
        if nx < 0 and 0 < W - x2 < s and y2 > y1: add.insert(pya.Box(x2, y1, W, y2))
        if ny > 0 and 0 < y1 < s and x2 > x1: add.insert(pya.Box(x1, 0, x2, y1))
        if ny < 0 and 0 < H - y2 < s and x2 > x1: add.insert(pya.Box(x1, y2, x2, H))
    return add

# then the notches, until none is left that the other implant does not block
for k, other in (("nsdm", "psdm"), ("psdm", "nsdm")) * 2:
    add = (notch_fill(regs[k], W, H, s) - regs[other]) - regs[k]
    if not add.is_empty():
        top.shapes(layers[k]).insert(add)
        regs[k] = (regs[k] + add).merged()
ly.write(gds)
