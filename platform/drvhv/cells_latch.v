// Yosys latch mapping onto drvhv_dlxtp_1 (transparent-high D latch)
module $_DLATCH_P_(input E, input D, output Q);
  drvhv_dlxtp_1 _TECHMAP_REPLACE_ (.D(D), .GATE(E), .Q(Q));
endmodule
