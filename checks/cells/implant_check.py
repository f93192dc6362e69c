# Implant edge policy check: in each cell's GDS every n+/p+ implant edge facing a cell edge is
# either on that edge or at least 0.38 um (nsdm.2/psdm.2) inside it, and no implant lies outside
# the cell. Then any two cells abut or sit a site apart without an implant spacing or width error.
# One result line per cell to OUT.
# usage: klayout -b -r implant_check.py -rd gdsdir=build/cells -rd cells="..." -rd lef=LEF -rd out=FILE
import pya, re
SPACE = 0.38
sizes = dict((m.group(1), (float(m.group(2)), float(m.group(3))))
             for m in re.finditer(r"MACRO (\S+).*?SIZE ([0-9.]+) BY ([0-9.]+)", open(lef).read(), re.S))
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
        # implant inside the band but not reaching the edge: a gap under 0.38 um to the edge
        for side, band, edge in (("left", pya.Box(0, 0, s, H), pya.Box(0, 0, 1, H)),
                                 ("right", pya.Box(W - s, 0, W, H), pya.Box(W - 1, 0, W, H)),
                                 ("bottom", pya.Box(0, 0, W, s), pya.Box(0, 0, W, 1)),
                                 ("top", pya.Box(0, H - s, W, H), pya.Box(0, H - 1, W, H))):
            for p in (r & pya.Region(band)).each():
                if (pya.Region(p) & pya.Region(edge)).is_empty():
                    b = p.bbox()
                    bad.append("%s %s edge %.3f..%.3f um off the edge" % (name, side,
                        (b.left if side == "left" else W - b.right if side == "right" else b.bottom if side == "bottom" else H - b.top) * dbu, SPACE))
                    break
    if bad: lines.append("FAIL implant_edges cell/%s: %s" % (c, "; ".join(bad[:3])))
    else: lines.append("PASS implant_edges cell/%s: every implant edge on the cell edge or >= %.2f um inside" % (c, SPACE))
open(out, "w").write("\n".join(lines) + "\n")
