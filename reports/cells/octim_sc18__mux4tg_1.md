# octim_sc18__mux4tg_1

Function: `X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0)`  
Inputs: S1, S0, A3, A2, A1, A0; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 78.8256 um2 (12.88 x 6.12 um)  
Layout: `build/png/octim_sc18__mux4tg_1.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.229 | S1 8.31, S0 8.68, A3 1.54, A2 1.49, A1 1.54, A0 1.49 | 416 | 608 | 83 | 135 | 37.8 | 56.6 |
| ss_100C_1v60 | 1.476 | S1 8.23, S0 8.58, A3 1.50, A2 1.45, A1 1.50, A0 1.45 | 660 | 964 | 123 | 223 | 30.3 | 45.4 |
| ff_n40C_1v95 | 0.053 | S1 8.37, S0 8.76, A3 1.57, A2 1.52, A1 1.57, A0 1.52 | 299 | 415 | 64 | 94 | 43.9 | 65.9 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
