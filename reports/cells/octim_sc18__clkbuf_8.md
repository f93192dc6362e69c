# octim_sc18__clkbuf_8

Function: `X = A`  
Inputs: A; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 25.3368 um2 (4.14 x 6.12 um)  
Layout: `build/png/octim_sc18__clkbuf_8.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1.854 | A 4.82 | 151 | 166 | 61 | 50 | 49.7 | 60.9 |
| ss_100C_1v60 | 8.456 | A 4.75 | 198 | 214 | 78 | 69 | 41.3 | 47.9 |
| ff_n40C_1v95 | 0.572 | A 4.89 | 123 | 139 | 52 | 40 | 56.0 | 72.2 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
