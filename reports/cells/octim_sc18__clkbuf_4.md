# octim_sc18__clkbuf_4

Function: `X = A`  
Inputs: A; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 19.7064 um2 (3.22 x 6.12 um)  
Layout: `build/png/octim_sc18__clkbuf_4.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.831 | A 2.15 | 158 | 166 | 78 | 65 | 48.1 | -10.8 |
| ss_100C_1v60 | 4.265 | A 2.12 | 220 | 218 | 101 | 96 | 38.6 | -8.5 |
| ff_n40C_1v95 | 0.207 | A 2.18 | 125 | 139 | 67 | 50 | 55.7 | -12.5 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
