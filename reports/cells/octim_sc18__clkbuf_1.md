# octim_sc18__clkbuf_1

Function: `X = A`  
Inputs: A; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 16.8912 um2 (2.76 x 6.12 um)  
Layout: `build/png/octim_sc18__clkbuf_1.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.505 | A 2.16 | 107 | 113 | 53 | 46 | 5.5 | 12.6 |
| ss_100C_1v60 | 2.707 | A 2.13 | 150 | 158 | 70 | 76 | 4.7 | 10.1 |
| ff_n40C_1v95 | 0.119 | A 2.19 | 83 | 91 | 49 | 33 | 6.1 | 14.7 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
