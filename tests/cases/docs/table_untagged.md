<!-- expect: FAIL "is unclassified" -->
# A table's numbers are figures even without units

| cell | E fJ |
|---|---|
| clkbuf_16 | 153.1 |
