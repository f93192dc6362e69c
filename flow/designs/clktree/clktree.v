// clktree: a clock-source selector built from every mux style and drive of octim_sc18, feeding
// clock-buffer and clock-inverter trees (every cell of the library is used; tap and fill cells
// are added by the flow).
module clktree (clk0, clk1, clk2, clk3, sel0, sel1,
                out0, out1, out2, out3, out4, out5, out6, out7, out8,
                rst_n, out9);
  input clk0, clk1, clk2, clk3, sel0, sel1;
  output out0, out1, out2, out3, out4, out5, out6, out7, out8;
  wire hi, lo, a1, a2, a3, a4, b1, b2, b3, b4, c1, c2, c3, c4, d1, d2, d3, d4;
  wire e1, e2, e3, f1, f2, f3, g1, g2, h1, h2, h3;
  octim_sc18__tiehi_1 u_hi (.HI(hi));
  octim_sc18__tielo_1 u_lo (.LO(lo));
  // level 1: every style at drive 1
  octim_sc18__mux2tg_1  u_a1 (.A0(clk0), .A1(clk1), .S(sel0), .X(a1));
  octim_sc18__mux2ci_1  u_a2 (.A0(clk1), .A1(clk2), .S(sel0), .X(a2));
  octim_sc18__mux2gdi_1 u_a3 (.A0(clk2), .A1(clk3), .S(sel0), .X(a3));
  octim_sc18__mux4tg_1  u_a4 (.A0(clk0), .A1(clk1), .A2(clk2), .A3(clk3), .S0(sel0), .S1(sel1), .X(a4));
  // level 2: drive 4 (one select tied low, one tied high)
  octim_sc18__mux2tg_4  u_b1 (.A0(a1), .A1(a2), .S(sel1), .X(b1));
  octim_sc18__mux2ci_4  u_b2 (.A0(a3), .A1(a4), .S(sel1), .X(b2));
  octim_sc18__mux2gdi_4 u_b3 (.A0(a1), .A1(a3), .S(lo), .X(b3));
  octim_sc18__mux4tg_4  u_b4 (.A0(a1), .A1(a2), .A2(a3), .A3(a4), .S0(sel0), .S1(hi), .X(b4));
  // level 3: drive 8
  octim_sc18__mux2tg_8  u_c1 (.A0(b1), .A1(b2), .S(sel0), .X(c1));
  octim_sc18__mux2ci_8  u_c2 (.A0(b3), .A1(b4), .S(sel0), .X(c2));
  octim_sc18__mux2gdi_8 u_c3 (.A0(b1), .A1(b3), .S(sel1), .X(c3));
  octim_sc18__mux4tg_8  u_c4 (.A0(b1), .A1(b2), .A2(b3), .A3(b4), .S0(sel0), .S1(sel1), .X(c4));
  // level 4: drive 16
  octim_sc18__mux2tg_16  u_d1 (.A0(c1), .A1(c2), .S(sel1), .X(d1));
  octim_sc18__mux2ci_16  u_d2 (.A0(c3), .A1(c4), .S(sel1), .X(d2));
  octim_sc18__mux2gdi_16 u_d3 (.A0(c1), .A1(c3), .S(sel0), .X(d3));
  octim_sc18__mux4tg_16  u_d4 (.A0(c1), .A1(c2), .A2(c3), .A3(c4), .S0(sel0), .S1(sel1), .X(d4));
  // clock trees
  octim_sc18__clkbuf_1  u_e1 (.A(d1), .X(e1));
  octim_sc18__clkbuf_4  u_e2 (.A(e1), .X(e2));
  octim_sc18__clkbuf_8  u_e3 (.A(e2), .X(e3));
  octim_sc18__clkbuf_16 u_e4 (.A(e3), .X(out0));
  octim_sc18__clkbuf_16 u_e5 (.A(e3), .X(out1));
  octim_sc18__clkinv_1  u_f1 (.A(d2), .Y(f1));
  octim_sc18__clkinv_4  u_f2 (.A(f1), .Y(f2));
  octim_sc18__clkinv_8  u_f3 (.A(f2), .Y(f3));
  octim_sc18__clkinv_16 u_f4 (.A(f3), .Y(out2));
  octim_sc18__clkinv_16 u_f5 (.A(f3), .Y(out3));
  octim_sc18__clkbuf_4  u_g1 (.A(d3), .X(g1));
  octim_sc18__clkbuf_8  u_g2 (.A(g1), .X(out4));
  octim_sc18__clkbuf_8  u_g3 (.A(g1), .X(out5));
  octim_sc18__clkinv_4  u_g4 (.A(d4), .Y(g2));
  octim_sc18__clkinv_8  u_g5 (.A(g2), .Y(out6));
  octim_sc18__clkbuf_16 u_g6 (.A(d4), .X(out7));
  // the inverting muxes, drive 1 to 16 in a chain (an even count of inversions from clk0/clk3
  // to the pin before the last; out8 is the inverted selected clock)
  octim_sc18__mux2i_1  u_h1 (.A0(clk0), .A1(clk3), .S(sel1), .Y(h1));
  octim_sc18__mux2i_4  u_h2 (.A0(h1), .A1(a2), .S(sel0), .Y(h2));
  octim_sc18__mux2i_8  u_h3 (.A0(h2), .A1(b1), .S(sel1), .Y(h3));
  octim_sc18__mux2i_16 u_h4 (.A0(h3), .A1(c2), .S(sel0), .Y(out8));
  // the glitch-free clock mux switching between clk1 and clk2 (sel1 synchronised inside)
  input rst_n;
  output out9;
  octim_sc18__clkmux2gf_1 u_gf (.CLK0(clk1), .CLK1(clk2), .SEL(sel1), .RESET_B(rst_n), .CLK(out9));
endmodule
