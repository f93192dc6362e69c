# PNG pictures of every cell's layout (klayout -zz), one KLayout process for all cells.
# usage: klayout -zz -r png.py -rd gdsdir=build/cells -rd out=build/png -rd cells="a b c"
import pya, os
os.makedirs(out, exist_ok=True)
for c in cells.split():
    lv = pya.LayoutView()
    lv.load_layout("%s/%s/%s.gds" % (gdsdir, c, c), 0)
    lv.max_hier()
    lv.set_config("background-color", "#ffffff")
    lv.zoom_fit()
    lv.save_image("%s/%s.png" % (out, c), 600, 900)
