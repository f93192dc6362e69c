// Yosys must map these onto the library's sequential cells (char/seq.mk, seq_map check):
// a rising flop with active-low reset, the falling one, a plain rising flop, a latch open while
// its gate is low, and an enabled register whose clock gate is the library's ICG.
module seqmap(input clk, rst_n, d, g_n, en, input [3:0] dv, output reg q_r, output reg q_f, output reg q_p, output reg q_l, output reg [3:0] q_e);
  always @(posedge clk or negedge rst_n) if (!rst_n) q_r <= 1'b0; else q_r <= d;
  always @(negedge clk or negedge rst_n) if (!rst_n) q_f <= 1'b0; else q_f <= d;
  always @(posedge clk) q_p <= d;
  always @* if (!g_n) q_l = d;
  always @(posedge clk) if (en) q_e <= dv;
endmodule
