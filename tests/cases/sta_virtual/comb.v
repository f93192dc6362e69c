// comb: a purely combinational block (no clock port) for flow/sta.tcl's virtual-clock case: a
// mux tree with inverters and buffers between input ports and output ports.
module comb (a, b, c, d, s0, s1, y0, y1, y2);
  input a, b, c, d, s0, s1;
  output y0, y1, y2;
  wire n1, n2, n3, n4, n5;
  octim_sc18__clkinv_1 u_i1 (.A(a), .Y(n1));
  octim_sc18__mux2tg_1 u_m1 (.A0(n1), .A1(b), .S(s0), .X(n2));
  octim_sc18__mux2ci_1 u_m2 (.A0(c), .A1(d), .S(s1), .X(n3));
  octim_sc18__mux2tg_4 u_m3 (.A0(n2), .A1(n3), .S(s1), .X(n4));
  octim_sc18__clkbuf_4 u_b1 (.A(n4), .X(y0));
  octim_sc18__clkinv_4 u_i2 (.A(n3), .Y(n5));
  octim_sc18__clkbuf_1 u_b2 (.A(n5), .X(y1));
  octim_sc18__mux4tg_1 u_m4 (.A0(a), .A1(b), .A2(c), .A3(d), .S0(s0), .S1(s1), .X(y2));
endmodule
