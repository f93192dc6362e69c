<!-- expect: FAIL "342.3 but row reports/gcd.md" -->
# A report figure that the regenerated report no longer gives (the README's old gcd fmax)

fmax 342.3<!-- = row reports/gcd.md "fmax =" octim_sc18 --> vs 298.2 MHz<!-- = row reports/gcd.md "fmax =" sky130hd -->.
