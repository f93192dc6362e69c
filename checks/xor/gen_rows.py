# KLayout batch: runs case generators (make_case.py scripts, read in place) once per row inside
# this one process, each run with the row's values as its -rd globals, so N rows cost one start.
# usage: klayout -b -r gen_rows.py -rd rows=FILE
#        FILE: one row a line, "gen=MAKE_CASE.py out=GDS key=value ..." (gen: the generator; the
#        rest: the values it takes with -rd)
# A row whose generator raises is reported on stderr and leaves no GDS (the check then fails it).
import sys, pya
codes = {}
for line in open(rows):
    kv = dict(w.split("=", 1) for w in line.split())
    if not kv: continue
    gen = kv.pop("gen")
    if gen not in codes: codes[gen] = compile(open(gen).read(), gen, "exec")
    g = {"__name__": "__main__", "__file__": gen, "pya": pya}
    g.update(kv)
    try:
        exec(codes[gen], g)
    except Exception as e:
        sys.stderr.write("gen_rows: %s failed on %s: %s\n" % (gen, line.strip(), e))
