# The cut shapes of each cell (mcon 67/44, via1 68/44) as LEF OBS lines, so a router keeps its own
# vias at cut spacing from the cells'. Writes one file per cell: OUTDIR/<cell>.cuts
# usage: klayout -b -r lef_cuts.py -rd gdsdir=build/cells -rd cells="..." -rd out=OUTDIR
import pya, os
os.makedirs(out, exist_ok=True)
for c in cells.split():
    ly = pya.Layout(); ly.read("%s/%s/%s.gds" % (gdsdir, c, c))
    top = ly.cell(c)
    with open("%s/%s.cuts" % (out, c), "w") as f:
        for name, (l, d) in (("mcon", (67, 44)), ("via", (68, 44))):
            boxes = sorted((b.left, b.bottom, b.right, b.top) for b in
                           (p.bbox() for p in pya.Region(top.begin_shapes_rec(ly.layer(l, d))).each()))
            if not boxes: continue
            f.write("      LAYER %s ;\n" % name)
            for b in boxes:
                f.write("        RECT %.3f %.3f %.3f %.3f ;\n" % tuple(v * ly.dbu for v in b))
