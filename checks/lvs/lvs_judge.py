#!/usr/bin/env python3
"""Judge a netgen -json LVS result.  usage: lvs_judge.py OUT.json CELL
Prints one line 'PASS lvs CELL' or 'FAIL lvs CELL: <reasons>'; exit 0 / 1.
Judged on the JSON entry for CELL (the one whose "name" holds CELL; else the last
entry with a "name"): devices, nets, pins, badnets, badelements, properties.
"""
import json, sys

def norm_devs(lst):
    out = {}
    for item in lst or []:
        if isinstance(item, list) and len(item) == 2:
            out[str(item[0]).lower()] = out.get(str(item[0]).lower(), 0) + int(item[1])
    return out

def main():
    path, cell = sys.argv[1], sys.argv[2]
    try:
        with open(path) as f:
            data = json.load(f)
    except Exception as e:
        print(f"FAIL lvs {cell}: nojson ({e.__class__.__name__})")
        return 1
    if isinstance(data, dict):
        data = [data]
    named = [e for e in data if isinstance(e, dict) and "name" in e]
    top = None
    for e in named:
        if any(str(n).lower() == cell.lower() for n in e["name"]):
            top = e
    if top is None:
        top = named[-1] if named else None
    if top is None:
        print(f"FAIL lvs {cell}: nojson (no circuit entry)")
        return 1
    reasons = []
    # devices: [[ [type,count],... ] (circuit 1 = layout), [...] (circuit 2 = schematic)]
    devs = top.get("devices")
    if not devs or len(devs) != 2:
        reasons.append("devices missing")
    else:
        a, b = norm_devs(devs[0]), norm_devs(devs[1])
        if a != b:
            parts = []
            for k in sorted(set(a) | set(b)):
                if a.get(k, 0) != b.get(k, 0):
                    parts.append(f"{k} {a.get(k,0)}!={b.get(k,0)}")
            reasons.append("devices " + ", ".join(parts))
    nets = top.get("nets")
    if not nets or len(nets) != 2:
        reasons.append("nets missing")
    elif nets[0] != nets[1]:
        reasons.append(f"nets {nets[0]}!={nets[1]}")
    pins = top.get("pins")
    if not pins or len(pins) != 2:
        reasons.append("pins missing")
    else:
        pa = sorted(str(p).lower() for p in pins[0])
        pb = sorted(str(p).lower() for p in pins[1])
        nomatch = any("no matching" in p for p in pa + pb)
        if pa != pb or nomatch:
            bad = [f"{x}/{y}" for x, y in zip(pins[0], pins[1]) if str(x).lower() != str(y).lower()]
            reasons.append("pins/nets mismatch (layout/schematic: " + " ".join(bad) + ")")
    if top.get("badnets"):
        reasons.append(f"badnets {len(top['badnets'])}")
    if top.get("badelements"):
        reasons.append(f"badelements {len(top['badelements'])}")
    props = top.get("properties")
    if props:
        names = set()
        def walk(x):
            if isinstance(x, list):
                # netgen lists property mismatches as [name, value] pairs per circuit
                if len(x) == 2 and isinstance(x[0], str) and not isinstance(x[1], list):
                    names.add(x[0])
                else:
                    for y in x:
                        walk(y)
            elif isinstance(x, dict):
                for y in x.values():
                    walk(y)
        walk(props)
        names = sorted({n.upper() for n in names})
        reasons.append("property " + (" ".join(names) if names else "error"))
    if reasons:
        print(f"FAIL lvs {cell}: " + "; ".join(reasons))
        return 1
    print(f"PASS lvs {cell}")
    return 0

if __name__ == "__main__":
    sys.exit(main())
