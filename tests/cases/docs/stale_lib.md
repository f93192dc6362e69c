<!-- expect: FAIL "0.220 pF but lib tt clkinv_1 Y max_capacitance gives" -->
# A Liberty figure that the regenerated Liberty no longer gives (char/README's old max_capacitance)

Measured at tt: clkinv_1 0.220 pF<!-- = lib tt clkinv_1 Y max_capacitance -->, clkbuf_16 1.753 pF<!-- = lib tt clkbuf_16 X max_capacitance -->.
