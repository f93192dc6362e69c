<!-- expect: PASS -->
# A prose file whose every figure is classified (checks/docs/figures.tcl must pass it)

Checked against the files that make them (figures that stay while the design stays): clkinv_1's
input A takes at most 1.5 ns<!-- = lib tt clkinv_1 A max_transition -->, its area is 8.4456 um2<!-- = lib tt clkinv_1 - area -->
(8.45 um2<!-- = lib tt clkinv_1 - area --> rounded); the library is characterised at 1.80 V<!-- = line lib/octim_sc18__tt_025C_1v80.lib {nom_voltage : ([0-9.]+)} -->;
clkgrid has 709 instances<!-- = count build/designs/clkgrid/clkgrid.v {^\s+octim_sc18__} --> (generated); gcd has 35<!-- = row reports/gcd.md "clock sinks" octim_sc18 -->
vs 35 sinks<!-- = row reports/gcd.md "clock sinks" sky130hd --> on 1 core<!-- = row reports/gcd.md "cores" octim_sc18 -->;
16 cases<!-- = files tests/cases/pcells_bad/*.tcl --> of bad parameters; a row of 6.12 um<!-- = tcl template/template.tcl {dict get [octim_template] height} -->;
every input within 10 %<!-- = in char/verify_arc.tcl --> when re-simulated, table slews 10 ps to 1.5 ns<!-- = in char/tables.tcl -->.

<!-- facts: template/template.tcl pcells/rules.tcl -->
Design facts of this block: 18 tracks of 0.34 um, rails 0.48 um wide, fingers up to 10 um.

Measured once (run of 2026-12-16, commit 0d26111): 123.4 CPU s, 2.9x faster, 7 x 7 points.

Not figures: `make -j3 check` in code, clkbuf_16 and met1 in names, sky130A, version 8.3.629,
issue 24, and

    tclsh gen.tcl 706 instances   # an indented code block

## A section of one run

Figures in this section: the run of 2026-12-17, commit 9ffc931.

| run | CPU s | passed |
|---|---|---|
| 9ffc931 | 9456 | 1535 |

### A subsection inherits it

80.0 min on 2 cores.
