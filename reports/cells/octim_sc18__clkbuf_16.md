# octim_sc18__clkbuf_16

Function: `X = A`  
Inputs: A; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 36.5976 um2 (5.98 x 6.12 um)  
Layout: `build/png/octim_sc18__clkbuf_16.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 3.708 | A 9.59 | 128 | 143 | 46 | 40 | 97.7 | 115.7 |
| ss_100C_1v60 | 16.909 | A 9.44 | 171 | 187 | 62 | 57 | 81.5 | 91.0 |
| ff_n40C_1v95 | 1.143 | A 9.72 | 102 | 119 | 39 | 32 | 109.4 | 137.2 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
