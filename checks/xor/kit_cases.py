# KLayout batch: the kit-copy cases in one KLayout start (a start costs more than the work): writes
# every row (checks/xor/gen_rows.py), then runs the kit-copy check over them (checks/xor/xor_kit.py).
# usage: klayout -b -r kit_cases.py -rd dir=checks/xor -rd rows=ROWS -rd kit=KIT.gds -rd itemlist=ITEMS -rd out=RES
import os
for script, args in (("gen_rows.py", {"rows": rows}), ("xor_kit.py", {"kit": kit, "itemlist": itemlist, "out": out})):
    path = os.path.join(dir, script)
    g = {"__name__": "__main__", "__file__": path}
    g.update(args)
    exec(compile(open(path).read(), path, "exec"), g)
