# Mutant input for the kit XOR: a kit cell copied under one of our names (build/ only).
# usage: klayout -b -r copy_kit_cell.py -rd kit=KIT.gds -rd src=sky130_fd_sc_hd__inv_1 -rd name=NAME -rd out=DIR
import pya, os
ly = pya.Layout(); ly.read(kit)
src_cell = ly.cell(src)
new = pya.Layout(); new.dbu = ly.dbu
c = new.create_cell(name)
c.copy_tree(src_cell)
os.makedirs("%s/%s" % (out, name), exist_ok=True)
new.write("%s/%s/%s.gds" % (out, name, name))
