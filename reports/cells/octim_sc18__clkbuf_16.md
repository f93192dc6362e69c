# octim_sc18__clkbuf_16

Function: `X = A`  
Inputs: A; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 33.7824 um2 (5.52 x 6.12 um)  
Layout: `build/png/octim_sc18__clkbuf_16.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 2.587 | A 6.07 | 151 | 161 | 66 | 57 | 61.5 | 72.8 |
| ss_100C_1v60 | 12.348 | A 5.98 | 206 | 213 | 89 | 84 | 51.2 | 57.5 |
| ff_n40C_1v95 | 0.739 | A 6.15 | 118 | 133 | 56 | 44 | 68.7 | 85.9 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
