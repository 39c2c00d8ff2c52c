// drvhv_oai21_1 -- OR-AND-invert, Y = !((A1 | A2) & B1). A1||A2 NCH_3C1F0 in series with Functional model with power pins behind USE_POWER_PINS.
`timescale 1ns / 1ps
`default_nettype none
`celldefine
module drvhv_oai21_1 (
    output wire Y,
    input  wire A1,
    input  wire A2,
    input  wire B1
`ifdef USE_POWER_PINS
    ,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
`endif
);
    assign Y = ~((A1 | A2) & B1);
endmodule
`endcelldefine
`default_nettype wire
