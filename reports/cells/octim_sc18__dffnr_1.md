# octim_sc18__dffnr_1

Function: `Q <= D at CLK_N fall; Q = 0 while RESET_B = 0`  
Inputs: CLK_N, D, RESET_B; outputs: Q; power: VPWR, VGND, VPB, VNB  
Area: 143.5752 um2 (23.46 x 6.12 um)  
Layout: `build/png/octim_sc18__dffnr_1.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1.253 | CLK_N 1.50, D 2.01, RESET_B 9.80 | 487 | 422 | 53 | 62 | 61.8 | 68.0 |
| ss_100C_1v60 | 7.293 | CLK_N 1.46, D 1.98, RESET_B 9.69 | 686 | 604 | 70 | 86 | 48.2 | 53.6 |
| ff_n40C_1v95 | 0.276 | CLK_N 1.52, D 2.03, RESET_B 9.85 | 374 | 313 | 45 | 48 | 74.2 | 80.4 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
