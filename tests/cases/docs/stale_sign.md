<!-- expect: FAIL "+1.757 ns but line reports/gcd.md" -->
# A figure written with a sign must match the source's sign (gcd's worst slack is negative)

Worst setup slack +1.757 ns<!-- = line reports/gcd.md {^\| worst setup slack at 1.1 ns \(ns\) \| (\S+) } -->.
