# Kit-copy check (KLayout, one process): is any cell of ours, or any part of one, a cell of the
# kit's sky130_fd_sc_hd GDS (read in place, never copied)? Compared: the device-defining layers,
# diff 65/20, tap 65/44 and poly 66/20, each flattened and merged. Rails, li1 and metal are left
# out: a kit cell moved into our 6.12 um row gets new rails and routing, its devices stay the kit's.
# Each kit cell, in all eight orientations (R0, R90, R180, R270 and their mirrors), is tried at
# every candidate offset:
#   - where at least half its diff/tap/poly polygons lie in our cell unchanged (a hash of each
#     polygon's shape, so any offset is found, also beside extra shapes of ours), and
#   - with the compared layers' bounding boxes on a common lower-left corner when the areas, layer
#     by layer, differ by at most FRAC in all (the whole cell, every polygon altered a little).
# At an offset the window is the kit cell's own diff/tap/poly box; the mismatch is the XOR area of
# our polygons that touch the window (whole: shapes of ours merged with the kit cell's count in
# full, so a slice of a larger layout is no copy) against the kit cell's, summed over the three
# layers, over the kit cell's area on them. Our cell holds a copy of the kit cell when
#   (a) the mismatch is at most FRAC (0.05: a copy with a small shape added or taken away), or
#   (b) the kit cell has 4 or more polygons and all of them but at most one lie in our cell
#       unchanged at that offset (a copy with one shape, of any size, added, removed or altered).
# Our library's nearest cells are far from both (see the PASS lines: README gives the figures).
# Kit cells without diff, tap and poly (fill_*) have nothing to compare. One line per cell; a FAIL
# names the kit cells found, a PASS the nearest one tried (by XOR) and the most polygons matched.
# usage: klayout -b -r xor_kit.py -rd kit=KIT.gds -rd out=RES [-rd frac=0.05]
#          ( -rd gdsdir=build/cells -rd cells="A B ..." | -rd itemlist=FILE )
#        itemlist FILE: one line per item "label gds_file cell_name" (label: the result line's item)
import pya

LAYERS = [(65, 20), (65, 44), (66, 20)]            # diff, tap, poly
ORIENTS = {"R0": pya.Trans.R0, "R90": pya.Trans.R90, "R180": pya.Trans.R180, "R270": pya.Trans.R270,
           "MX": pya.Trans.M0, "MY": pya.Trans.M90, "MXR90": pya.Trans.M45, "MYR90": pya.Trans.M135}
FRAC = float(globals().get("frac", "0.05"))        # rule (a): mismatch at most this
MINPOLY = 4                                        # rule (b): kit cells of at least this many polygons

def regions(ly, cell, scale):
    """the compared layers of a cell, flattened and merged, in kit database units"""
    t = pya.ICplxTrans(scale)
    return [pya.Region(cell.begin_shapes_rec(ly.layer(*l))).transformed(t).merged() for l in LAYERS]

def bbox(regs):
    b = pya.Box()
    for r in regs: b += r.bbox()
    return b

def shape_key(li, p):
    """translation-free key of a polygon: its layer and its (normalised) points from its box corner"""
    b = p.bbox()
    return (li, p.moved(-b.left, -b.bottom).to_s())

class Kit:
    """one kit cell in one orientation, moved so its compared-layer box starts at (0, 0)"""
    def __init__(self, name, orient, regs):
        regs = [r.transformed(ORIENTS[orient]) for r in regs]
        b = bbox(regs)
        self.regs = [r.moved(-b.left, -b.bottom) for r in regs]
        self.org = (-b.left, -b.bottom)             # where the kit cell's origin lies
        self.name, self.orient, self.box = name, orient, bbox(self.regs)
        self.areas = [r.area() for r in self.regs]
        self.area = sum(self.areas)
        self.polys = [(li, p) for li, r in enumerate(self.regs) for p in r.each()]

def mismatch(kit, ours, dx, dy):
    """XOR of the kit cell at offset (dx, dy) against our polygons that touch its window (whole
    polygons: a slice of a larger layout is no copy), over the kit cell's area"""
    w = pya.Region(kit.box.moved(dx, dy))
    return sum((o.interacting(w) ^ k.moved(dx, dy)).area() for o, k in zip(ours, kit.regs)) / float(kit.area)

def is_copy(kit, m, v):
    """rule (a) or (b) above: mismatch m, v of the kit cell's polygons unchanged"""
    n = len(kit.polys)
    return m <= FRAC or (n >= MINPOLY and v >= n - 1)

kl = pya.Layout(); kl.read(kit)
kits, index, nkit = [], {}, 0
for c in kl.each_cell():
    if not c.name.startswith("sky130_fd_sc_hd__"): continue
    nkit += 1
    regs = regions(kl, c, 1.0)
    if all(r.is_empty() for r in regs): continue
    for o in ORIENTS:
        k = Kit(c.name, o, regs); kits.append(k)
        for li, p in k.polys:
            index.setdefault(shape_key(li, p), []).append((k, p.bbox().left, p.bbox().bottom))

def candidates(ours):
    """{(kit id, dx, dy): [kit, polygons unchanged]} for the offsets worth an XOR, and the offset
    with the largest share of a kit cell's polygons unchanged (for the PASS line)"""
    votes = {}
    for li, r in enumerate(ours):
        for p in r.each():
            b = p.bbox()
            for k, x, y in index.get(shape_key(li, p), ()):
                key = (id(k), b.left - x, b.bottom - y)
                if key in votes: votes[key][1] += 1
                else: votes[key] = [k, 1]
    most = max(votes.values(), key=lambda kv: float(kv[1]) / len(kv[0].polys), default=None)
    cands = {key: kv for key, kv in votes.items() if 2 * kv[1] >= len(kv[0].polys)}
    areas, ob = [r.area() for r in ours], bbox(ours)
    area = sum(areas)
    for k in kits:
        key = (id(k), ob.left, ob.bottom)
        if abs(area - k.area) <= FRAC * k.area and key not in cands and \
           sum(abs(a - b) for a, b in zip(areas, k.areas)) <= FRAC * k.area:
            cands[key] = [k, 0]
    return cands, most

def judge(label, gds, name):
    """one result line: FAIL naming the kit cells found in the cell, else PASS with the nearest"""
    ly = pya.Layout()
    try: ly.read(gds)
    except Exception as e: return "FAIL kit_xor cell/%s: cannot read %s (%s)" % (label, gds, str(e)[:100])
    c = ly.cell(name)
    if c is None: return "FAIL kit_xor cell/%s: no cell %s in %s" % (label, name, gds)
    ours = regions(ly, c, ly.dbu / kl.dbu)
    if all(r.is_empty() for r in ours):
        return "PASS kit_xor cell/%s: no diff, tap or poly (nothing of a kit cell to compare)" % label
    cands, most = candidates(ours)
    found, best = {}, (None, 2.0)
    for (_, dx, dy), (k, v) in cands.items():
        m = mismatch(k, ours, dx, dy)
        if is_copy(k, m, v) and (k.name not in found or m < found[k.name][0]):
            found[k.name] = (m, -k.area, k.orient, dx + k.org[0], dy + k.org[1], v, len(k.polys))
        if m < best[1]: best = (k, m)
    if found:
        hits = sorted(found.items(), key=lambda h: (h[1][0], h[1][1], h[0]))  # closest, larger first
        show = max(6, sum(1 for h in hits if h[1][0] == hits[0][1][0]))     # every equally close one
        text = ", ".join("%s (%s, origin at %.3f %.3f um; %d of %d polygons unchanged, XOR %.1f %% of its area)" % (
            n, o, x * kl.dbu, y * kl.dbu, v, np, 100 * m) for n, (m, _, o, x, y, v, np) in hits[:show])
        more = " and %d more" % (len(hits) - show) if len(hits) > show else ""
        return "FAIL kit_xor cell/%s: its diff/tap/poly hold a copy of %s%s" % (label, text, more)
    near = "nearest tried: %s %s, XOR %.2f %%" % (best[0].name, best[0].orient, 100 * best[1]) if best[0] else "no offset to try"
    mp = "most polygons unchanged %d of %d (%s)" % (most[1], len(most[0].polys), most[0].name) if most else "no polygon shared"
    return "PASS kit_xor cell/%s: diff/tap/poly hold none of the %d kit cells, any offset, %d orientations (%d offsets tried; %s; %s)" % (
        label, nkit, len(ORIENTS), len(cands), near, mp)

if "itemlist" in globals():
    items = [l.split() for l in open(itemlist) if l.strip() and not l.startswith("#")]
else:
    items = [(n, "%s/%s/%s.gds" % (gdsdir, n, n), n) for n in cells.split()]
res = open(out, "w")
for label, gds, name in items:
    res.write(judge(label, gds, name) + "\n")
res.close()
