// drvhv_tiehi -- HI = 1. Functional model with power pins behind USE_POWER_PINS.
`timescale 1ns / 1ps
`default_nettype none
`celldefine
module drvhv_tiehi (
    output wire HI
`ifdef USE_POWER_PINS
    ,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
`endif
);
    assign HI = 1'b1;
endmodule
`endcelldefine
`default_nettype wire
