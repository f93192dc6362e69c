# octim_sc18__clkbuf_8

Function: `X = A`  
Inputs: A; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 25.3368 um2 (4.14 x 6.12 um)  
Layout: `build/png/octim_sc18__clkbuf_8.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1.449 | A 3.06 | 172 | 184 | 83 | 70 | 96.8 | -26.0 |
| ss_100C_1v60 | 7.282 | A 3.01 | 231 | 242 | 107 | 101 | 77.7 | -20.6 |
| ff_n40C_1v95 | 0.374 | A 3.10 | 138 | 151 | 71 | 54 | 112.2 | -30.0 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
