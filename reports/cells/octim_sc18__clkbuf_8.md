# octim_sc18__clkbuf_8

Function: `X = A`  
Inputs: A; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 25.3368 um2 (4.14 x 6.12 um)  
Layout: `build/png/octim_sc18__clkbuf_8.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1.854 | A 4.80 | 130 | 146 | 47 | 41 | 114.3 | -4.6 |
| ss_100C_1v60 | 8.456 | A 4.74 | 175 | 190 | 63 | 58 | 92.4 | -3.8 |
| ff_n40C_1v95 | 0.572 | A 4.86 | 103 | 120 | 39 | 32 | 131.9 | -4.7 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
