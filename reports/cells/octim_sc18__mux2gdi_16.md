# octim_sc18__mux2gdi_16

Function: `X = S ? A1 : A0`  
Inputs: S, A1, A0; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 59.1192 um2 (9.66 x 6.12 um)  
Layout: `build/png/octim_sc18__mux2gdi_16.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 3.984 | S 3.67, A1 4.60, A0 5.33 | 463 | 699 | 65 | 53 | 136.7 | 133.7 |
| ss_100C_1v60 | 18.367 | S 3.58, A1 4.57, A0 5.44 | 816 | 1149 | 83 | 73 | 111.8 | 104.3 |
| ff_n40C_1v95 | 1.214 | S 3.75, A1 4.64, A0 5.34 | 331 | 482 | 56 | 43 | 156.7 | 159.4 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
