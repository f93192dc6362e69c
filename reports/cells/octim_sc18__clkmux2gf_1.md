# octim_sc18__clkmux2gf_1

Function: `CLK = CLK0 & s0b | CLK1 & s1b (glitch-free switch on SEL)`  
Inputs: CLK0, CLK1, SEL, RESET_B; outputs: CLK; power: VPWR, VGND  
Area: 712.2456 um2 (116.38 x 6.12 um)  
Layout: `build/png/octim_sc18__clkmux2gf_1.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 3.966 | CLK0 14.46, CLK1 15.57, SEL 9.25, RESET_B 54.21 | 204 | 249 | 68 | 66 | 54.4 | 69.4 |
| ss_100C_1v60 | 22.461 | CLK0 14.37, CLK1 15.42, SEL 8.53, RESET_B 54.90 | 308 | 339 | 93 | 95 | 45.1 | 55.6 |
| ff_n40C_1v95 | 1.069 | CLK0 14.58, CLK1 15.64, SEL 9.31, RESET_B 49.45 | 149 | 197 | 55 | 52 | 61.9 | 80.9 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
