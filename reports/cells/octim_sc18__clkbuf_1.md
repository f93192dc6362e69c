# octim_sc18__clkbuf_1

Function: `X = A`  
Inputs: A; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 16.8912 um2 (2.76 x 6.12 um)  
Layout: `build/png/octim_sc18__clkbuf_1.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.537 | A 2.58 | 98 | 105 | 46 | 38 | 14.7 | 6.9 |
| ss_100C_1v60 | 2.842 | A 2.55 | 134 | 140 | 60 | 57 | 12.0 | 5.7 |
| ff_n40C_1v95 | 0.128 | A 2.61 | 74 | 83 | 41 | 29 | 16.8 | 8.0 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
