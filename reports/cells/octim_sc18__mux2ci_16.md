# octim_sc18__mux2ci_16

Function: `X = S ? A1 : A0`  
Inputs: S, A1, A0; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 64.7496 um2 (10.58 x 6.12 um)  
Layout: `build/png/octim_sc18__mux2ci_16.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 3.084 | S 3.92, A1 1.65, A0 1.62 | 567 | 950 | 134 | 193 | 282.9 | 52.5 |
| ss_100C_1v60 | 14.514 | S 3.90, A1 1.61, A0 1.58 | 916 | 1377 | 220 | 270 | 224.6 | 18.5 |
| ff_n40C_1v95 | 0.936 | S 3.97, A1 1.67, A0 1.64 | 401 | 689 | 95 | 150 | 343.3 | 131.5 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
