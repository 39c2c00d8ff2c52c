// No clock-gating cell in DRVHV_SKY130A: clock gating is not inferred
module OPENROAD_CLKGATE (input CK, input E, output GCK);
  assign GCK = CK & E;
endmodule
