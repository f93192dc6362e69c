# octim_sc18__mux4tg_8

Function: `X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0)`  
Inputs: S1, S0, A3, A2, A1, A0; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 84.4560 um2 (13.80 x 6.12 um)  
Layout: `build/png/octim_sc18__mux4tg_8.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1.775 | S1 4.94, S0 6.97, A3 9.06, A2 9.02, A1 10.02, A0 9.87 | 421 | 403 | 66 | 55 | 68.8 | 72.2 |
| ss_100C_1v60 | 8.380 | S1 4.87, S0 6.86, A3 9.24, A2 9.20, A1 10.20, A0 10.05 | 643 | 592 | 93 | 78 | 55.8 | 56.4 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
