// Yosys latch map for octim_sc18 (ORFS LATCH_MAP_FILE). The library has one latch, dlatn_1
// (transparent while GATE_N is low); a positive latch is dlatn_1 behind an inverter on its gate.
module $_DLATCH_P_(input E, input D, output Q);
    wire en_n;
    octim_sc18__inv_1 gate_inv (.A(E), .Y(en_n));
    octim_sc18__dlatn_1 _TECHMAP_REPLACE_ (.D(D), .GATE_N(en_n), .Q(Q));
endmodule

module $_DLATCH_N_(input E, input D, output Q);
    octim_sc18__dlatn_1 _TECHMAP_REPLACE_ (.D(D), .GATE_N(E), .Q(Q));
endmodule
