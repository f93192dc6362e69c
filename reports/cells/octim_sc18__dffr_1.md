# octim_sc18__dffr_1

Function: `Q <= D at CLK rise; Q = 0 while RESET_B = 0`  
Inputs: CLK, D, RESET_B; outputs: Q; power: VPWR, VGND, VPB, VNB  
Area: 143.5752 um2 (23.46 x 6.12 um)  
Layout: `build/png/octim_sc18__dffr_1.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1.283 | CLK 1.49, D 2.01, RESET_B 9.81 | 410 | 435 | 52 | 62 | 60.9 | 68.3 |
| ss_100C_1v60 | 7.428 | CLK 1.45, D 1.98, RESET_B 9.71 | 562 | 650 | 69 | 86 | 47.6 | 53.7 |
| ff_n40C_1v95 | 0.283 | CLK 1.52, D 2.03, RESET_B 9.88 | 326 | 315 | 45 | 49 | 73.1 | 80.8 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
