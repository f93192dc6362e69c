# Cell-edge check: in each cell's GDS every shape of the checked layers stays at least half that
# layer's spacing inside the four edges of the cell's SIZE in the LEF the blocks place by, except
# the shapes the template draws to abut (the met1/li1 rails, the nwell band); the nwell near a side
# edge is exactly the template's band. Two cells side by side (either mirrored), or in rows above
# and below, then keep every spacing, and a layout wider than its LEF SIZE (a stale LEF) fails here instead of
# shorting against its neighbours in a block. The policy (layers, half spacings, rails, band) comes
# from checks/cells/edge_rules.tcl (pcells/rules.tcl and the template). One result line per cell.
# usage: klayout -b -r edge_check.py -rd gdsdir=build/cells -rd cells="..." -rd lef=LEF -rd rules=FILE -rd out=FILE
import pya, os, sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from lef_sizes import lef_sizes

def um(v):
    return int(round(float(v) * 1000))  # dbu 0.001 um

edges, keeps, band = [], {}, None
for ln in open(rules).read().splitlines():
    f = ln.split()
    if not f: continue
    if f[0] == "edge": edges.append((f[1], int(f[2]), int(f[3]), um(f[4]), f[5]))
    elif f[0] == "keep": keeps.setdefault(f[1], []).append((um(f[4]), um(f[5])))
    elif f[0] == "band": band = (int(f[2]), int(f[3]), um(f[4]), um(f[5]), um(f[6]), um(f[7]), f[8])
if not edges or band is None:
    raise SystemExit("edge_check.py: no policy in %s" % rules)
sizes = dict((k, (um(w), um(h))) for k, (w, h) in lef_sizes(open(lef).read()).items())
BIG = 100000

# the first shape of region r inside the bands of width h along the cell's four edges (its distance
# to that edge, um, negative: outside the cell). Top and bottom count too: the rows above and below
# are mirrored about the shared rail, so a cell's shapes face the other row's across it.
def near_edge(r, W, H, h):
    for side, zone in (("left", pya.Box(-BIG, -BIG, h, BIG)), ("right", pya.Box(W - h, -BIG, W + BIG, BIG)),
                       ("bottom", pya.Box(-BIG, -BIG, BIG, h)), ("top", pya.Box(-BIG, H - h, BIG, BIG))):
        hit = r & pya.Region(zone)
        if not hit.is_empty():
            dist = {"left": lambda b: b.left, "right": lambda b: W - b.right,
                    "bottom": lambda b: b.bottom, "top": lambda b: H - b.top}[side]
            b = min((p.bbox() for p in hit.each()), key=dist)
            full = [p.bbox() for p in r.each() if p.bbox().overlaps(b) or p.bbox().contains(b.center())]
            bb = full[0] if full else b
            at = ("y %.2f..%.2f" % (bb.bottom / 1000.0, bb.top / 1000.0)) if side in ("left", "right") else \
                 ("x %.2f..%.2f" % (bb.left / 1000.0, bb.right / 1000.0))
            return "%.3f um from the %s edge at %s" % (dist(bb) / 1000.0, side, at)
    return None

lines = []
for c in cells.split():
    try:
        ly = pya.Layout(); ly.read("%s/%s/%s.gds" % (gdsdir, c, c))
    except Exception as e:
        lines.append("FAIL cell_edges cell/%s: GDS not readable (%s)" % (c, str(e)[:100])); continue
    if c not in sizes:
        lines.append("FAIL cell_edges cell/%s: no MACRO with a SIZE in %s" % (c, lef)); continue
    if abs(ly.dbu - 0.001) > 1e-9:
        lines.append("FAIL cell_edges cell/%s: GDS unit %g um, expected 0.001" % (c, ly.dbu)); continue
    top = ly.cell(c)
    W, H = sizes[c]
    bad = []
    for name, l, d, h, rule in edges:
        r = pya.Region(top.begin_shapes_rec(ly.layer(l, d))).merged()
        for y0, y1 in keeps.get(name, []):
            r -= pya.Region(pya.Box(0, y0, W, y1))
        s = near_edge(r, W, H, h)
        if s: bad.append("%s %s (%s: >= %.3f)" % (name, s, rule, h / 1000.0))
    l, d, y0, y1, ext, h, rule = band
    nw = pya.Region(top.begin_shapes_rec(ly.layer(l, d))).merged()
    want = pya.Region(pya.Box(-ext, y0, W + ext, y1))
    for side, zone in (("left", pya.Box(-BIG, -BIG, h, BIG)), ("right", pya.Box(W - h, -BIG, W + BIG, BIG))):
        z = pya.Region(zone)
        if not ((nw & z) ^ (want & z)).is_empty():
            b = ((nw & z) ^ (want & z)).bbox()
            bad.append("nwell differs from the template band within %.3f um of the %s edge at y %.2f..%.2f (%s)"
                       % (h / 1000.0, side, b.bottom / 1000.0, b.top / 1000.0, rule))
    if bad:
        lines.append("FAIL cell_edges cell/%s: width %.3f um (%s): %s" % (c, W / 1000.0, lef, "; ".join(bad[:4])))
    else:
        lines.append("PASS cell_edges cell/%s: width %.3f um: %s at least half their spacing inside every edge, nwell the template band"
                     % (c, W / 1000.0, "/".join(e[0] for e in edges)))
open(out, "w").write("\n".join(lines) + "\n")
