<!-- expect: PASS -->
# A prose file whose every figure is classified (checks/docs/figures.tcl must pass it)

Checked against the files that make them: clkinv_1's max_capacitance at tt is 0.1611 pF<!-- = lib tt clkinv_1 Y max_capacitance -->,
rounded 0.161 pF<!-- = lib tt clkinv_1 Y max_capacitance -->; its area 8.4456 um2<!-- = lib tt clkinv_1 - area -->;
clkgrid has 709 instances<!-- = count build/designs/clkgrid/clkgrid.v {^\s+octim_sc18__} --> (generated);
gcd's fmax 350.1<!-- = row reports/gcd.md "fmax =" octim_sc18 --> vs 298.2 MHz<!-- = row reports/gcd.md "fmax =" sky130hd -->;
16 cases<!-- = files tests/cases/pcells_bad/*.tcl --> of bad parameters; a row of 6.12 um<!-- = tcl template/template.tcl {dict get [octim_template] height} -->;
a worst slack of -1.757 ns<!-- = line reports/gcd.md {^\| worst setup slack at 1.1 ns \(ns\) \| (\S+) } -->; every input
within 10 %<!-- = in char/verify_arc.tcl --> when re-simulated, table slews 10 ps to 1.5 ns<!-- = in char/tables.tcl -->.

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
