<!-- expect: FAIL "0.36 um is not written in template/template.tcl" -->
# A design fact that its source file does not hold

<!-- facts: template/template.tcl -->
Rows of 6.12 um, 18 met1 tracks of 0.36 um.
