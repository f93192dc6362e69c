# octim_sc18__inv_2

Function: `Y = !A`  
Inputs: A; outputs: Y; power: VPWR, VGND, VPB, VNB  
Area: 8.4456 um2 (1.38 x 6.12 um)  
Layout: `build/png/octim_sc18__inv_2.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.305 | A 3.86 | 91 | 67 | 76 | 48 | 29.0 | -19.2 |
| ss_100C_1v60 | 1.492 | A 3.80 | 107 | 90 | 91 | 59 | 23.4 | -15.2 |
| ff_n40C_1v95 | 0.082 | A 3.92 | 81 | 51 | 70 | 42 | 33.6 | -22.5 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
