# Draws the cell-edge boundary cases of tests/cases/cell_edges_edge/cases.txt: one GDS per case in
# OUTDIR/<case>/<case>.gds and OUTDIR/cases.lef, for the real checks/cells/edge_check.py. Layers,
# rails and the nwell band come from the edge policy file (checks/cells/edge_rules.tcl's output),
# so the base cell is what the template draws; the distances are the cases' own numbers.
# usage: klayout -b -r edge_cases.py -rd cases=cases.txt -rd rules=edge_rules.txt -rd outdir=DIR
#        (make check runs it through checks/limits/geom_cases.py)
import pya, os

def draw_edge_cases(cases, rules, outdir):
    W, H = 1380, 6120                                     # dbu: three sites of 0.46 um, one row
    um = lambda v: int(round(float(v) * 1000))
    layers, rails, band = {}, [], None
    for ln in open(rules).read().splitlines():
        f = ln.split()
        if not f: continue
        if f[0] == "edge": layers[f[1]] = ((int(f[2]), int(f[3])), um(f[4]))
        elif f[0] == "keep": rails.append((f[1], (int(f[2]), int(f[3])), um(f[4]), um(f[5])))
        elif f[0] == "band": band = ((int(f[2]), int(f[3])), um(f[4]), um(f[5]), um(f[6]), um(f[7]))

    # a 0.3 x 0.5 um box with its edge d dbu from that edge (sides: y 2.0..2.5 um, clear of rails
    # and band; bottom and top: x 0.4..0.9 um)
    def shape(side, d):
        return {"left": pya.Box(d, 2000, d + 300, 2500), "right": pya.Box(W - d - 300, 2000, W - d, 2500),
                "bottom": pya.Box(400, d, 900, d + 300), "top": pya.Box(400, H - d - 300, 900, H - d)}[side]

    lef = []
    for line in open(cases).read().splitlines():
        if not line.strip() or line.lstrip().startswith("#"): continue
        name, expect, layer, side, dist = line.split()[:5]
        d = um(dist)
        ly = pya.Layout(); ly.dbu = 0.001
        top = ly.create_cell(name)
        put = lambda ld, box: top.shapes(ly.layer(*ld)).insert(box)
        # the template's rails and nwell band, as the case leaves or changes them
        for rname, ld, y0, y1 in rails:
            x1 = W
            if layer == rname + "rail" and y0 < 0:       # the bottom rail of that layer
                if side == "tall": y1 += d
                if side == "wide": x1 += d
            put(ld, pya.Box(0, y0, x1, y1))
        nld, ny0, ny1, ext, nhalf = band
        if layer == "nwell" and side in ("y0", "y1", "ext"):
            ny0 += d if side == "y0" else 0; ny1 += d if side == "y1" else 0; ext += d if side == "ext" else 0
        put(nld, pya.Box(-ext, ny0, W + ext, ny1))
        if layer == "nwell" and side in ("left", "right"):
            put(nld, pya.Box(d, 1000, d + 100, 2000) if side == "left" else pya.Box(W - d - 100, 1000, W - d, 2000))
        # the case's own shapes
        if layer in layers:
            put(layers[layer][0], shape(side, d))
        elif layer == "all":
            for lname, (ld, h) in layers.items():
                for s in ("left", "right"):
                    put(ld, shape(s, d if side == "%s:%s" % (lname, s) else h))
        os.makedirs("%s/%s" % (outdir, name), exist_ok=True)
        ly.write("%s/%s/%s.gds" % (outdir, name, name))
        # the MACRO without SIZE ("nosize") comes first: the next MACRO's SIZE must not be taken for it
        block = ["MACRO %s" % name, "  CLASS CORE ;"] + ([] if layer == "nosize" else ["  SIZE %.3f BY %.3f ;" % (W / 1000.0, H / 1000.0)]) + ["END %s" % name]
        lef = (block + lef) if layer == "nosize" else (lef + block)
    open("%s/cases.lef" % outdir, "w").write("VERSION 5.7 ;\n" + "\n".join(lef) + "\nEND LIBRARY\n")

draw_edge_cases(cases, rules, outdir)
