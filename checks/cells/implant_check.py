# Implant edge policy check: in each cell's GDS every n+/p+ implant edge facing a cell edge is
# either on that edge or at least 0.38 um (nsdm.2/psdm.2) inside it, and no implant lies outside
# the cell. Then any two cells abut or sit a site apart without an implant spacing or width error.
# Every boundary edge of the merged implant is judged, not each piece as a whole: an implant that
# touches the cell edge in one place and steps back to 0.2 um from it in another (a notch facing
# the neighbour) fails. One result line per cell to OUT.
# usage: klayout -b -r implant_check.py -rd gdsdir=build/cells -rd cells="..." -rd lef=LEF -rd out=FILE
import pya, os, sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from lef_sizes import lef_sizes
SPACE = 0.38

# the smallest distance (dbu) from each cell edge of the region's boundary edges that face that
# edge from inside the cell, closer than s and not on it: {side: distance}
def facing_gaps(r, W, H, s):
    gaps = {}
    for e in r.edges().each():
        dx, dy = e.p2.x - e.p1.x, e.p2.y - e.p1.y
        nx, ny = dy, -dx   # the polygon's inside lies to the right of each edge
        for side, faces, d in (("left", nx > 0, min(e.p1.x, e.p2.x)), ("right", nx < 0, W - max(e.p1.x, e.p2.x)),
                               ("bottom", ny > 0, min(e.p1.y, e.p2.y)), ("top", ny < 0, H - max(e.p1.y, e.p2.y))):
            if faces and 0 < d < s and d < gaps.get(side, s): gaps[side] = d
    return gaps

sizes = lef_sizes(open(lef).read())
lines = []
for c in cells.split():
    try:
        ly = pya.Layout(); ly.read("%s/%s/%s.gds" % (gdsdir, c, c))
    except Exception as e:
        lines.append("FAIL implant_edges cell/%s: GDS not readable (%s)" % (c, str(e)[:100])); continue
    top = ly.cell(c); dbu = ly.dbu
    if c not in sizes:
        lines.append("FAIL implant_edges cell/%s: no SIZE in %s" % (c, lef)); continue
    W = int(round(sizes[c][0] / dbu)); H = int(round(sizes[c][1] / dbu)); s = int(round(SPACE / dbu))
    bad = []
    cellbox = pya.Region(pya.Box(0, 0, W, H))
    for name, (l, d) in (("nsdm", (93, 44)), ("psdm", (94, 20))):
        r = pya.Region(top.begin_shapes_rec(ly.layer(l, d))).merged()
        if not (r - cellbox).is_empty(): bad.append("%s outside the cell" % name)
        for side, g in sorted(facing_gaps(r, W, H, s).items()):
            bad.append("%s %s edge %.3f um off the edge (on it or >= %.2f)" % (name, side, g * dbu, SPACE))
    if bad: lines.append("FAIL implant_edges cell/%s: %s" % (c, "; ".join(bad[:3])))
    else: lines.append("PASS implant_edges cell/%s: every implant edge on the cell edge or >= %.2f um inside" % (c, SPACE))
open(out, "w").write("\n".join(lines) + "\n")
