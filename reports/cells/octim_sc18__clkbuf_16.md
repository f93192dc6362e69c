# octim_sc18__clkbuf_16

Function: `X = A`  
Inputs: A; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 36.5976 um2 (5.98 x 6.12 um)  
Layout: `build/png/octim_sc18__clkbuf_16.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 3.708 | A 9.57 | 126 | 142 | 47 | 40 | 227.2 | -14.8 |
| ss_100C_1v60 | 16.909 | A 9.39 | 170 | 184 | 62 | 57 | 183.5 | -12.3 |
| ff_n40C_1v95 | 1.143 | A 9.67 | 100 | 117 | 40 | 31 | 262.2 | -15.3 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
