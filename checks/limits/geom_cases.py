# The geometric boundary cases in one KLayout process (its Python start-up is most of the cost):
# draws the implant cases (implant_cases.py) and the cell-edge cases (edge_cases.py), then runs the
# real checks/cells/implant_check.py and edge_check.py on them, each script with its own -rd style
# variables. Writes OUT/implant/check.txt and OUT/edges/check.txt (the checks' lines); the verdicts
# against the expected ones are checks/limits/expect.tcl's.
# usage: klayout -b -r geom_cases.py -rd root=REPO -rd out=DIR -rd rules=EDGE_RULES
#        -rd implant_cases=FILE -rd edge_cases=FILE
import os

# run one of our KLayout scripts with the variables it expects from -rd
def run(script, **rd):
    path = os.path.join(root, script)
    g = dict(rd, __file__=path, __name__="__main__")
    exec(compile(open(path).read(), path, "exec"), g)

# the cases' names (first word of each case line)
def names(f):
    return " ".join(l.split()[0] for l in open(f).read().splitlines() if l.strip() and not l.lstrip().startswith("#"))

imp, edg = os.path.join(out, "implant"), os.path.join(out, "edges")
for d in (imp, edg): os.makedirs(d, exist_ok=True)
run("checks/limits/implant_cases.py", cases=implant_cases, outdir=imp)
run("checks/cells/implant_check.py", gdsdir=imp, cells=names(implant_cases), lef=os.path.join(imp, "cases.lef"),
    out=os.path.join(imp, "check.txt"))
run("checks/limits/edge_cases.py", cases=edge_cases, rules=rules, outdir=edg)
run("checks/cells/edge_check.py", gdsdir=edg, cells=names(edge_cases), lef=os.path.join(edg, "cases.lef"),
    rules=rules, out=os.path.join(edg, "check.txt"))
