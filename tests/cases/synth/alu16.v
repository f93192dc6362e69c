// alu16: a small combinational block for the synthesis check (checks/synth): a 16-bit adder /
// subtractor, bitwise AND/OR/XOR, a magnitude compare, a parity and zero flag. Written for
// octim_sc18 (a few hundred gates after `abc -liberty`); no flops.
module alu16 (
    input  wire [15:0] a,
    input  wire [15:0] b,
    input  wire [2:0]  op,     // 0 add, 1 sub, 2 and, 3 or, 4 xor, 5 nor, 6 a<b (unsigned), 7 a==b
    output reg  [15:0] y,
    output wire        carry,  // carry out of add / borrow-free flag of sub
    output wire        zero,   // y == 0
    output wire        parity  // xor of y
);
    wire [16:0] sum  = {1'b0, a} + {1'b0, b};
    wire [16:0] diff = {1'b0, a} + {1'b0, ~b} + 17'd1;
    always @* begin
        case (op)
            3'd0: y = sum[15:0];
            3'd1: y = diff[15:0];
            3'd2: y = a & b;
            3'd3: y = a | b;
            3'd4: y = a ^ b;
            3'd5: y = ~(a | b);
            3'd6: y = {15'd0, a < b};
            default: y = {15'd0, a == b};
        endcase
    end
    assign carry  = (op == 3'd0) ? sum[16] : (op == 3'd1) ? diff[16] : 1'b0;
    assign zero   = (y == 16'd0);
    assign parity = ^y;
endmodule
