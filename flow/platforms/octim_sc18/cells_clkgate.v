// Clock-gate map for octim_sc18 (ORFS CLKGATE_MAP_FILE): our integrated clock gate icg_1.
module OPENROAD_CLKGATE (CK, E, GCK);
  input CK;
  input E;
  output GCK;
`ifdef OPENROAD_CLKGATE
  octim_sc18__icg_1 latch (.CLK(CK), .GATE(E), .GCLK(GCK));
`else
  assign GCK = CK;
`endif
endmodule
