# octim_sc18__xor2_1

Function: `X = A ^ B`  
Inputs: A, B; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 25.3368 um2 (4.14 x 6.12 um)  
Layout: `build/png/octim_sc18__xor2_1.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.417 | A 5.61, B 4.96 | 177 | 160 | 134 | 68 | 20.4 | 26.0 |
| ss_100C_1v60 | 2.718 | A 5.55, B 4.88 | 243 | 220 | 177 | 110 | 17.2 | 21.2 |
| ff_n40C_1v95 | 0.082 | A 5.67, B 5.05 | 137 | 127 | 113 | 52 | 22.8 | 29.8 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
