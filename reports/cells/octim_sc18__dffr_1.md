# octim_sc18__dffr_1

Function: `Q <= D at CLK rise; Q = 0 while RESET_B = 0`  
Inputs: CLK, D, RESET_B; outputs: Q; power: VPWR, VGND, VPB, VNB  
Area: 143.5752 um2 (23.46 x 6.12 um)  
Layout: `build/png/octim_sc18__dffr_1.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1.283 | CLK 1.48, D 2.00, RESET_B 9.76 | 365 | 392 | 47 | 54 | 60.6 | 69.2 |
| ss_100C_1v60 | 7.428 | CLK 1.45, D 1.98, RESET_B 9.71 | 518 | 601 | 62 | 78 | 47.9 | 54.9 |
| ff_n40C_1v95 | 0.283 | CLK 1.52, D 2.03, RESET_B 9.84 | 282 | 277 | 42 | 42 | 71.3 | 81.5 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
