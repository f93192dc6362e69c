<!-- expect: FAIL "follows no figure" -->
# A checked tag that does not stand right after its figure

clkinv_1 0.1611 pF at tt<!-- = lib tt clkinv_1 Y max_capacitance -->.
