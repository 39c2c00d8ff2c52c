// drvhv_nand3_1 -- 3-input NAND, Y = !(A & B & C). Two A-B-C stacks of NCH_3C1F0 in Functional model with power pins behind USE_POWER_PINS.
`timescale 1ns / 1ps
`default_nettype none
`celldefine
module drvhv_nand3_1 (
    output wire Y,
    input  wire A,
    input  wire B,
    input  wire C
`ifdef USE_POWER_PINS
    ,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
`endif
);
    assign Y = ~(A & B & C);
endmodule
`endcelldefine
`default_nettype wire
