# octim_sc18__clkmux2gf_4

Function: `CLK = CLK0 & s0b | CLK1 & s1b (glitch-free switch on SEL)`  
Inputs: CLK0, CLK1, SEL, RESET_B; outputs: CLK; power: VPWR, VGND  
Area: 712.2456 um2 (116.38 x 6.12 um)  
Layout: `build/png/octim_sc18__clkmux2gf_4.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 4.597 | CLK0 14.46, CLK1 15.52, SEL 9.38, RESET_B 54.55 | 248 | 314 | 92 | 91 | 87.9 | 63.7 |
| ss_100C_1v60 | 25.441 | CLK0 14.37, CLK1 15.41, SEL 10.02, RESET_B 55.36 | 371 | 428 | 125 | 130 | 71.7 | 50.4 |
| ff_n40C_1v95 | 1.256 | CLK0 14.58, CLK1 15.65, SEL 9.44, RESET_B 52.31 | 182 | 249 | 75 | 71 | 101.2 | 74.5 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
