#!/usr/bin/env python3
"""LibreLane config for ORFS's gcd on octim_sc18: the design part (RTL read in place from
$FLOW_HOME/designs/src/gcd, ORFS's 1.1 ns clock is not LibreLane's concern: the same period as
flow/designs/gcd.sdc) merged with the library's SCL variables (lib/octim_sc18.librelane.yaml), whose
repository-relative paths become absolute and whose globs are expanded.
usage: librelane_gcd.py REPO OUT.yaml [PERIOD_NS]"""
import glob, os, sys
import yaml

PATH_KEYS = {"CELL_LEFS", "CELL_GDS", "CELL_MAGS", "CELL_MAGLEFS", "CELL_VERILOG_MODELS", "CELL_BB_VERILOG_MODELS",
             "CELL_CDLS", "CELL_SPICE_MODELS", "SYNTH_LATCH_MAP", "SYNTH_EXCLUDED_CELL_FILE",
             "PNR_EXCLUDED_CELL_FILE"}


def absolute(repo, p):
    """repository-relative path (or glob) -> sorted absolute paths"""
    full = os.path.join(repo, p)
    hits = sorted(glob.glob(full)) if any(c in p for c in "*?[") else [full]
    if not hits:
        sys.exit(f"librelane_gcd.py: {p} (lib/octim_sc18.librelane.yaml) matches nothing under {repo}")
    return hits


def main():
    repo, out = os.path.abspath(sys.argv[1]), sys.argv[2]
    period = float(sys.argv[3]) if len(sys.argv) > 3 else 10.0
    scl = yaml.safe_load(open(os.path.join(repo, "lib/octim_sc18.librelane.yaml")))
    for k, v in scl.items():
        if k in PATH_KEYS and v is not None:
            paths = [q for p in (v if isinstance(v, list) else [v]) for q in absolute(repo, p)]
            scl[k] = paths if isinstance(v, list) else paths[0]
        elif k == "LIB":
            scl[k] = {c: [q for p in ps for q in absolute(repo, p)] for c, ps in v.items()}
    cfg = {
        "DESIGN_NAME": "gcd",
        "VERILOG_FILES": [os.path.join(os.environ["FLOW_HOME"], "designs/src/gcd/gcd.v")],
        "CLOCK_PORT": "clk",
        "CLOCK_PERIOD": period,
        "FP_CORE_UTIL": 40,
        # gcd.v carries /*verilator -xinit: zeros*/ comments that Verilator 5 rejects as pragmas
        "ERROR_ON_LINTER_ERRORS": False,
    }
    cfg.update(scl)
    with open(out, "w") as f:
        yaml.safe_dump(cfg, f, sort_keys=False)


if __name__ == "__main__":
    main()
