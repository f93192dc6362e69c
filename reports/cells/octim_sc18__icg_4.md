# octim_sc18__icg_4

Function: `GCLK = CLK & en, en = GATE latched while CLK = 0`  
Inputs: CLK, GATE; outputs: GCLK; power: VPWR, VGND, VPB, VNB  
Area: 95.7168 um2 (15.64 x 6.12 um)  
Layout: `build/png/octim_sc18__icg_4.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1.545 | CLK 3.73, GATE 1.96 | 169 | 267 | 67 | 72 | 33.4 | 32.3 |
| ss_100C_1v60 | 8.040 | CLK 3.66, GATE 1.93 | 243 | 363 | 89 | 99 | 26.9 | 25.3 |
| ff_n40C_1v95 | 0.413 | CLK 3.80, GATE 1.99 | 128 | 208 | 55 | 57 | 37.4 | 38.6 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
