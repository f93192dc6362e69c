# octim_sc18__mux4tg_8

Function: `X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0)`  
Inputs: S1, S0, A3, A2, A1, A0; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 84.4560 um2 (13.80 x 6.12 um)  
Layout: `build/png/octim_sc18__mux4tg_8.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1.775 | S1 4.94, S0 6.96, A3 9.07, A2 9.03, A1 10.05, A0 9.90 | 465 | 447 | 82 | 67 | 69.3 | 72.6 |
| ss_100C_1v60 | 8.380 | S1 4.87, S0 6.85, A3 9.25, A2 9.21, A1 10.23, A0 10.07 | 695 | 644 | 110 | 91 | 55.9 | 56.5 |
| ff_n40C_1v95 | 0.527 | S1 5.00, S0 7.05, A3 8.88, A2 8.84, A1 9.86, A0 9.71 | 344 | 348 | 68 | 54 | 81.6 | 86.8 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
