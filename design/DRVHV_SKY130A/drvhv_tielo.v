// drvhv_tielo -- LO = 0. Functional model with power pins behind USE_POWER_PINS.
`timescale 1ns / 1ps
`default_nettype none
`celldefine
module drvhv_tielo (
    output wire LO
`ifdef USE_POWER_PINS
    ,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
`endif
);
    assign LO = 1'b0;
endmodule
`endcelldefine
`default_nettype wire
