# The cut shapes of each cell (mcon 67/44, via1 68/44) as LEF OBS lines, so a router keeps its own
# vias at cut spacing from the cells'; and its port labels (li1 67/5, met1 68/5, met2 69/5), which
# views/mklef.tcl keeps as the LEF pins' access shapes. Writes two files per cell:
# OUTDIR/<cell>.cuts (OBS lines) and OUTDIR/<cell>.labels (one "PIN LAYER X Y" line per label, um).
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
    labels = []
    for name, (l, d) in (("li1", (67, 5)), ("met1", (68, 5)), ("met2", (69, 5))):
        it = top.begin_shapes_rec(ly.layer(l, d))
        while not it.at_end():
            if it.shape().is_text():
                t = it.shape().text.transformed(it.trans())
                labels.append("%s %s %.3f %.3f" % (t.string, name, t.x * ly.dbu, t.y * ly.dbu))
            it.next()
    with open("%s/%s.labels" % (out, c), "w") as f:
        f.write("".join(s + "\n" for s in sorted(labels)))
