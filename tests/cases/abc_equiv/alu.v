// alu: a small design for the Yosys mapping check (checks/synth): an 8-operation 16-bit ALU
// (add, subtract, 8x8 multiply, and, xor, compare, shift, nor) -- a few hundred gates after
// `abc -liberty` -- with its result and zero flag in flops with an asynchronous active-low reset
// and an 8-bit accumulator in flops without reset (both kinds of flop for dfflibmap).
module alu (clk, rst_n, a, b, op, y, z, acc);
  input clk, rst_n;
  input [15:0] a, b;
  input [2:0] op;
  output reg [15:0] y;
  output reg z;
  output reg [7:0] acc;
  reg [15:0] r;
  always @* begin
    case (op)
      3'd0: r = a + b;
      3'd1: r = a - b;
      3'd2: r = a[7:0] * b[7:0];
      3'd3: r = a & b;
      3'd4: r = a ^ b;
      3'd5: r = {15'd0, a < b};
      3'd6: r = a >> b[3:0];
      default: r = ~(a | b);
    endcase
  end
  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin y <= 16'd0; z <= 1'b0; end
    else begin y <= r; z <= (r == 16'd0); end
  always @(posedge clk) acc <= acc + r[7:0];
endmodule
