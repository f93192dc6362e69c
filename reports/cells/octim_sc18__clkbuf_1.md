# octim_sc18__clkbuf_1

Function: `X = A`  
Inputs: A; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 16.8912 um2 (2.76 x 6.12 um)  
Layout: `build/png/octim_sc18__clkbuf_1.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.502 | A 2.16 | 116 | 122 | 61 | 52 | 13.7 | 4.5 |
| ss_100C_1v60 | 2.704 | A 2.13 | 160 | 168 | 78 | 83 | 11.1 | 3.7 |
| ff_n40C_1v95 | 0.115 | A 2.19 | 92 | 99 | 56 | 39 | 15.7 | 5.2 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
