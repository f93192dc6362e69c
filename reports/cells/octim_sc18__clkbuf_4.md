# octim_sc18__clkbuf_4

Function: `X = A`  
Inputs: A; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 19.7064 um2 (3.22 x 6.12 um)  
Layout: `build/png/octim_sc18__clkbuf_4.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1.010 | A 2.58 | 138 | 148 | 49 | 41 | 57.2 | -1.6 |
| ss_100C_1v60 | 4.803 | A 2.54 | 189 | 193 | 66 | 59 | 46.2 | -1.3 |
| ff_n40C_1v95 | 0.293 | A 2.61 | 105 | 124 | 40 | 33 | 66.1 | -1.7 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
