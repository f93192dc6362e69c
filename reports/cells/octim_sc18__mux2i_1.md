# octim_sc18__mux2i_1

Function: `Y = !(S ? A1 : A0)`  
Inputs: S, A1, A0; outputs: Y; power: VPWR, VGND, VPB, VNB  
Area: 16.8912 um2 (2.76 x 6.12 um)  
Layout: `build/png/octim_sc18__mux2i_1.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.356 | S 4.82, A1 1.97, A0 1.99 | 218 | 179 | 181 | 97 | 32.2 | 7.7 |
| ss_100C_1v60 | 2.350 | S 4.76, A1 1.94, A0 1.95 | 299 | 274 | 242 | 170 | 26.0 | 6.5 |
| ff_n40C_1v95 | 0.060 | S 4.88, A1 2.00, A0 2.01 | 167 | 134 | 148 | 70 | 37.1 | 8.8 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
