# octim_sc18__dff_1

Function: `Q <= D at CLK rise`  
Inputs: CLK, D; outputs: Q; power: VPWR, VGND, VPB, VNB  
Area: 126.6840 um2 (20.70 x 6.12 um)  
Layout: `build/png/octim_sc18__dff_1.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1.025 | CLK 1.49, D 1.98 | 381 | 380 | 51 | 50 | 47.5 | 27.3 |
| ss_100C_1v60 | 5.828 | CLK 1.46, D 1.95 | 517 | 563 | 66 | 71 | 37.4 | 21.6 |
| ff_n40C_1v95 | 0.231 | CLK 1.52, D 2.00 | 309 | 279 | 44 | 39 | 57.3 | 32.1 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
