<!-- expect: FAIL "commit 0123abc is not in this history" -->
# A historical figure whose run names no commit of this repository

Measured (run of 2026-12-16, commit 0123abc): fmax 342.3 MHz.
