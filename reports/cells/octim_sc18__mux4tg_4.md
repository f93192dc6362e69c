# octim_sc18__mux4tg_4

Function: `X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0)`  
Inputs: S1, S0, A3, A2, A1, A0; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 78.8256 um2 (12.88 x 6.12 um)  
Layout: `build/png/octim_sc18__mux4tg_4.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1.034 | S1 4.94, S0 6.95, A3 9.07, A2 9.02, A1 10.04, A0 9.89 | 360 | 345 | 54 | 42 | 73.7 | 18.5 |
| ss_100C_1v60 | 4.998 | S1 4.87, S0 6.86, A3 9.25, A2 9.21, A1 10.23, A0 10.08 | 556 | 512 | 75 | 61 | 59.2 | 14.5 |
| ff_n40C_1v95 | 0.298 | S1 4.98, S0 7.02, A3 8.87, A2 8.83, A1 9.85, A0 9.70 | 261 | 261 | 45 | 33 | 85.9 | 21.9 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
