<!-- expect: FAIL "run of 2026-12-15 is older than commit 9ffc931" -->
# A run dated before the commit it names

Measured (run of 2026-12-15, commit 9ffc931): 80.0 min.
