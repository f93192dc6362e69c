<!-- expect: FAIL "3.5 um is not written in pcells/rules.tcl" -->
# A section's facts reach its subsections

## Bounds

Figures in this section: pcells/rules.tcl.<!-- facts: pcells/rules.tcl -->

### Fingers

W up to 10 um, L up to 3.5 um.
