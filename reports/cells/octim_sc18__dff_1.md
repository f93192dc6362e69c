# octim_sc18__dff_1

Function: `Q <= D at CLK rise`  
Inputs: CLK, D; outputs: Q; power: VPWR, VGND, VPB, VNB  
Area: 106.9776 um2 (17.48 x 6.12 um)  
Layout: `build/png/octim_sc18__dff_1.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.527 | CLK 2.30, D 2.82 | 930 | 680 | 99 | 93 | 78.2 | 51.3 |
| ss_100C_1v60 | 3.039 | CLK 2.25, D 2.80 | 1293 | 1067 | 142 | 135 | 58.0 | 40.3 |
| ff_n40C_1v95 | 0.125 | CLK 2.32, D 2.85 | 685 | 469 | 82 | 70 | 97.2 | 60.7 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
