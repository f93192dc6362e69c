# octim_sc18__mux4tg_16

Function: `X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0)`  
Inputs: S1, S0, A3, A2, A1, A0; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 109.7928 um2 (17.94 x 6.12 um)  
Layout: `build/png/octim_sc18__mux4tg_16.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 2.891 | S1 9.22, S0 9.65, A3 1.54, A2 1.49, A1 1.54, A0 1.49 | 658 | 789 | 69 | 55 | 127.2 | 143.0 |
| ss_100C_1v60 | 13.972 | S1 9.14, S0 9.55, A3 1.50, A2 1.45, A1 1.50, A0 1.45 | 1026 | 1202 | 92 | 82 | 102.8 | 113.0 |
| ff_n40C_1v95 | 0.840 | S1 9.28, S0 9.74, A3 1.57, A2 1.52, A1 1.57, A0 1.52 | 474 | 551 | 57 | 41 | 146.5 | 168.7 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
