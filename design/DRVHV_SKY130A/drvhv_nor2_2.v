// drvhv_nor2_2 -- 2-input NOR, Y = !(A | B), twice drvhv_nor2_1: four A-B stacks of Functional model with power pins behind USE_POWER_PINS.
`timescale 1ns / 1ps
`default_nettype none
`celldefine
module drvhv_nor2_2 (
    output wire Y,
    input  wire A,
    input  wire B
`ifdef USE_POWER_PINS
    ,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
`endif
);
    assign Y = ~(A | B);
endmodule
`endcelldefine
`default_nettype wire
