# octim_sc18__dffr_1

Function: `Q <= D at CLK rise; Q = 0 while RESET_B = 0`  
Inputs: CLK, D, RESET_B; outputs: Q; power: VPWR, VGND, VPB, VNB  
Area: 129.4992 um2 (21.16 x 6.12 um)  
Layout: `build/png/octim_sc18__dffr_1.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.690 | CLK 2.25, D 3.03, RESET_B 8.80 | 1125 | 683 | 116 | 96 | 90.9 | 92.7 |
| ss_100C_1v60 | 3.977 | CLK 2.22, D 3.01, RESET_B 8.71 | 1619 | 1069 | 174 | 140 | 67.8 | 73.7 |
| ff_n40C_1v95 | 0.159 | CLK 2.29, D 3.06, RESET_B 8.88 | 819 | 472 | 92 | 72 | 113.7 | 108.3 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
