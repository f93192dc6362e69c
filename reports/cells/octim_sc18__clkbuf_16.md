# octim_sc18__clkbuf_16

Function: `X = A`  
Inputs: A; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 33.7824 um2 (5.52 x 6.12 um)  
Layout: `build/png/octim_sc18__clkbuf_16.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 2.574 | A 6.06 | 169 | 180 | 85 | 71 | 191.0 | -57.1 |
| ss_100C_1v60 | 12.337 | A 5.97 | 225 | 234 | 109 | 100 | 153.4 | -45.5 |
| ff_n40C_1v95 | 0.724 | A 6.13 | 135 | 149 | 74 | 55 | 221.5 | -65.8 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
