# octim_sc18__clkbuf_1

Function: `X = A`  
Inputs: A; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 14.0760 um2 (2.30 x 6.12 um)  
Layout: `build/png/octim_sc18__clkbuf_1.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.537 | A 2.54 | 99 | 106 | 46 | 38 | 6.6 | 14.9 |
| ss_100C_1v60 | 2.842 | A 2.50 | 135 | 141 | 60 | 57 | 5.6 | 12.0 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
