# Kit XOR (KLayout, one process): each of our cells against every cell of the kit's
# sky130_fd_sc_hd GDS (read in place, never copied) on diff 65/20, poly 66/20, li1 67/20 and
# met1 68/20, with the cells' lower-left corners aligned and again with the kit cell shifted up so
# its VPWR rail lies on ours. A pair equal on all four layers fails the cell. One line per cell.
# usage: klayout -b -r xor_kit.py -rd kit=KIT.gds -rd tlef=KIT.tlef -rd height=OUR_ROW_UM -rd gdsdir=build/cells -rd cells="..." -rd out=RES
import pya, re
# the rail shift: our row height less the kit's (its unithd SITE in the kit tech LEF)
khs = re.search(r"SITE unithd.*?SIZE\s+[0-9.]+\s+BY\s+([0-9.]+)", open(tlef).read(), re.S).group(1)
shift = float(height) - float(khs)
layers = [(65, 20), (66, 20), (67, 20), (68, 20)]
def regions(ly, cell):
    return [pya.Region(cell.begin_shapes_rec(ly.layer(*l))).merged() for l in layers]
kl = pya.Layout(); kl.read(kit)
dbu = kl.dbu
kits = []
for c in kl.each_cell():
    if not c.name.startswith("sky130_fd_sc_hd__"): continue
    kits.append((c.name, regions(kl, c)))
res = open(out, "w")
dy = int(round(float(shift) / dbu))
for name in cells.split():
    ly = pya.Layout(); ly.read("%s/%s/%s.gds" % (gdsdir, name, name))
    ours = regions(ly, ly.cell(name))
    areas = [r.area() for r in ours]
    same = []
    for kn, kr in kits:
        for off in (0, dy):
            moved = [r.moved(0, off) for r in kr]
            # equal only if every layer has the same area and an empty XOR
            if any(m.area() != a for m, a in zip(moved, areas)): continue
            if all((m ^ o).is_empty() for m, o in zip(moved, ours)):
                same.append("%s (shift %d nm)" % (kn, off * 1000 * dbu))
    if same:
        res.write("FAIL kit_xor cell/%s: equal on diff, poly, li1, met1 to %s\n" % (name, ", ".join(same[:3])))
    else:
        res.write("PASS kit_xor cell/%s: differs from all %d kit cells (both alignments)\n" % (name, len(kits)))
res.close()
