# LEF check (KLayout): every PIN rectangle of every MACRO lies on a drawn shape of the same layer
# in the cell's GDS, and that shape belongs to the pin's net (the net, traced through li1, mcon,
# met1, via1, met2, carries a label of the pin's name). One result line per cell.
# usage: klayout -b -r lefcheck.py -rd lef=LIB.lef -rd gdsdir=build/cells -rd out=RESULTS
import pya, re
layers = {"li1": (67, 20), "met1": (68, 20), "met2": (69, 20)}
texts = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5)}
vias = {"mcon": (67, 44), "via": (68, 44)}
macros = {}
cur = None; pin = None; layer = None
for line in open(lef):
    w = line.split()
    if not w: continue
    if w[0] == "MACRO": cur = w[1]; macros[cur] = []
    elif w[0] == "PIN" and cur: pin = w[1]
    elif w[0] == "LAYER" and pin: layer = w[1]
    elif w[0] == "RECT" and pin and layer in layers:
        macros[cur].append((pin, layer, [float(v) for v in w[1:5]]))
    elif w[0] == "END" and len(w) > 1 and w[1] == pin: pin = None; layer = None
res = open(out, "w")
for cell, rects in sorted(macros.items()):
    ly = pya.Layout()
    try:
        ly.read("%s/%s/%s.gds" % (gdsdir, cell, cell))
    except Exception as e:
        res.write("FAIL lef_pins cell/%s: no GDS (%s)\n" % (cell, e)); continue
    top = ly.cell(cell)
    l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(ly, top, []))
    L = {}
    for n, (a, b) in layers.items():
        L[n] = l2n.make_layer(ly.layer(a, b), n)
        t = l2n.make_text_layer(ly.layer(*texts[n]), n + "_t")
        l2n.connect(L[n]); l2n.connect(L[n], t)
    mc = l2n.make_layer(ly.layer(*vias["mcon"]), "mcon")
    v1 = l2n.make_layer(ly.layer(*vias["via"]), "via1")
    l2n.connect(mc); l2n.connect(v1)
    l2n.connect(L["li1"], mc); l2n.connect(mc, L["met1"])
    l2n.connect(L["met1"], v1); l2n.connect(v1, L["met2"])
    l2n.extract_netlist()
    bad = []
    for pin, layer, (x0, y0, x1, y1) in rects:
        box = pya.DBox(x0, y0, x1, y1)
        drawn = pya.Region(top.begin_shapes_rec(ly.layer(*layers[layer])))
        drawn.merge()
        r = pya.Region(box.to_itype(ly.dbu))
        if not (r - drawn).is_empty():
            bad.append("%s %s rect %.3f %.3f %.3f %.3f off its %s shape" % (pin, layer, x0, y0, x1, y1, layer)); continue
        net = l2n.probe_net(L[layer], pya.DPoint((x0 + x1) / 2, (y0 + y1) / 2))
        name = net.expanded_name() if net else None
        if name != pin:
            bad.append("%s %s rect on net %s" % (pin, layer, name))
    if bad:
        res.write("FAIL lef_pins cell/%s: %s\n" % (cell, "; ".join(bad[:3])))
    else:
        res.write("PASS lef_pins cell/%s: %d pin rectangles on their nets\n" % (cell, len(rects)))
res.close()
