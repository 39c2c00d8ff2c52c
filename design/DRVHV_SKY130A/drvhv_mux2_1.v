// drvhv_mux2_1 -- 2-input multiplexer, X = S ? A1 : A0 (non-inverting). S inverter, Functional model with power pins behind USE_POWER_PINS.
`timescale 1ns / 1ps
`default_nettype none
`celldefine
module drvhv_mux2_1 (
    output wire X,
    input  wire A0,
    input  wire A1,
    input  wire S
`ifdef USE_POWER_PINS
    ,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
`endif
);
    assign X = (S & A1) | (~S & A0);
endmodule
`endcelldefine
`default_nettype wire
