# octim_sc18__clkbuf_16

Function: `X = A`  
Inputs: A; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 36.5976 um2 (5.98 x 6.12 um)  
Layout: `build/png/octim_sc18__clkbuf_16.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 3.708 | A 9.59 | 149 | 167 | 64 | 52 | 97.6 | 116.3 |
| ss_100C_1v60 | 16.909 | A 9.44 | 195 | 213 | 81 | 72 | 81.1 | 91.0 |
| ff_n40C_1v95 | 1.143 | A 9.72 | 123 | 140 | 55 | 42 | 110.3 | 139.0 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
