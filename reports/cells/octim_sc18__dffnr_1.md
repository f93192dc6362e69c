# octim_sc18__dffnr_1

Function: `Q <= D at CLK_N fall; Q = 0 while RESET_B = 0`  
Inputs: CLK_N, D, RESET_B; outputs: Q; power: VPWR, VGND, VPB, VNB  
Area: 129.4992 um2 (21.16 x 6.12 um)  
Layout: `build/png/octim_sc18__dffnr_1.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.690 | CLK_N 2.26, D 3.04, RESET_B 8.98 | 1215 | 701 | 117 | 96 | 95.0 | 98.1 |
| ss_100C_1v60 | 3.977 | CLK_N 2.22, D 3.00, RESET_B 8.89 | 1763 | 1081 | 175 | 140 | 70.9 | 78.0 |
| ff_n40C_1v95 | 0.160 | CLK_N 2.29, D 3.06, RESET_B 9.05 | 886 | 493 | 92 | 72 | 119.0 | 114.6 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
