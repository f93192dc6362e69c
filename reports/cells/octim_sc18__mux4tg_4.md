# octim_sc18__mux4tg_4

Function: `X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0)`  
Inputs: S1, S0, A3, A2, A1, A0; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 95.7168 um2 (15.64 x 6.12 um)  
Layout: `build/png/octim_sc18__mux4tg_4.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1.144 | S1 8.80, S0 9.12, A3 1.54, A2 1.49, A1 1.54, A0 1.49 | 536 | 752 | 66 | 59 | 64.7 | 83.1 |
| ss_100C_1v60 | 6.052 | S1 8.72, S0 9.01, A3 1.50, A2 1.45, A1 1.50, A0 1.45 | 848 | 1175 | 89 | 88 | 52.0 | 66.1 |
| ff_n40C_1v95 | 0.292 | S1 8.86, S0 9.20, A3 1.57, A2 1.52, A1 1.57, A0 1.52 | 390 | 528 | 56 | 44 | 74.7 | 97.8 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
