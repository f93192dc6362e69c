# Draws the implant boundary cases of tests/cases/implant_edge/cases.txt: one GDS per case in
# OUTDIR/<case>/<case>.gds and OUTDIR/cases.lef with each case's SIZE, for the real
# checks/cells/implant_check.py (see cases.txt for what a case moves).
# usage: klayout -b -r implant_cases.py -rd cases=cases.txt -rd outdir=DIR
#        (make check runs it through checks/limits/geom_cases.py)
import pya, os
W, H = 1.38, 6.12          # um: three sites of 0.46 um, the template's row height
LAYERS = {"nsdm": (93, 44), "psdm": (94, 20)}

def um(v): return int(round(float(v) * 1000))

# the base implants: nsdm over the lower half, psdm over the upper half, each on every edge it reaches
def base_regions():
    return {"nsdm": pya.Region(pya.Box(0, 0, um(W), um(H / 2))),
            "psdm": pya.Region(pya.Box(0, um(H / 2), um(W), um(H)))}

# one implant's edge facing SIDE moved to DIST um from the cell edge over SPAN ("a:b" um or "-")
def move_edge(r, side, dist, span):
    b = r.bbox(); d = um(dist)
    lo, hi = (b.bottom, b.top) if side in ("left", "right") else (b.left, b.right)
    if span != "-":
        a, z = span.split(":"); lo, hi = max(lo, um(a)), min(hi, um(z))
    x0, x1 = (0, d) if d > 0 else (d, 0)          # the strip between the cell edge and DIST
    strip = {"left":   pya.Box(x0, lo, x1, hi),
             "right":  pya.Box(um(W) - x1, lo, um(W) - x0, hi),
             "bottom": pya.Box(lo, x0, hi, x1),
             "top":    pya.Box(lo, um(H) - x1, hi, um(H) - x0)}[side]
    return r - pya.Region(strip) if d > 0 else r + pya.Region(strip)

# every case: its GDS, and its MACRO in the LEF
def draw_cases(cases, outdir):
    lef = []
    for line in open(cases).read().splitlines():
        if not line.strip() or line.lstrip().startswith("#"): continue
        name, expect, layer, side, dist, span = line.split()[:6]
        ly = pya.Layout(); ly.dbu = 0.001
        top = ly.create_cell(name)
        regs = base_regions()
        if layer in LAYERS: regs[layer] = move_edge(regs[layer], side, dist, span)
        for k, r in regs.items():
            top.shapes(ly.layer(*LAYERS[k])).insert(r.merged())
        os.makedirs("%s/%s" % (outdir, name), exist_ok=True)
        ly.write("%s/%s/%s.gds" % (outdir, name, name))
        # a MACRO without SIZE ("nosize") comes first: the next MACRO's SIZE must not be taken for it
        block = ["MACRO %s" % name, "  CLASS CORE ;"] + ([] if layer == "nosize" else ["  SIZE %.3f BY %.3f ;" % (W, H)]) + ["END %s" % name]
        lef = (block + lef) if layer == "nosize" else (lef + block)
    open("%s/cases.lef" % outdir, "w").write("VERSION 5.7 ;\n" + "\n".join(lef) + "\nEND LIBRARY\n")

draw_cases(cases, outdir)
