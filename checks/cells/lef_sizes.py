# SIZE of each MACRO of a LEF text, read inside its own MACRO ... END block, so that a MACRO
# without SIZE has none (a match across blocks would give it the next MACRO's SIZE and leave that
# one without). Used by checks/cells/implant_check.py and edge_check.py.
import re

def lef_sizes(text):
    sizes = {}
    for m in re.finditer(r"^\s*MACRO (\S+)\s*$(.*?)^\s*END \1\s*$", text, re.S | re.M):
        s = re.search(r"^\s*SIZE ([0-9.]+) BY ([0-9.]+)", m.group(2), re.M)
        if s: sizes[m.group(1)] = (float(s.group(1)), float(s.group(2)))
    return sizes
