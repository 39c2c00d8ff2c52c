// drvhv_dlxtp_1 -- transparent-high D latch (D, GATE, Q). Functional model with power pins behind USE_POWER_PINS.
`timescale 1ns / 1ps
`default_nettype none
`celldefine
module drvhv_dlxtp_1 (
    output wire Q,
    input  wire D,
    input  wire GATE
`ifdef USE_POWER_PINS
    ,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
`endif
);
    reg IQ;
    always @(D or GATE)
        if (GATE) IQ <= D;
    assign Q = IQ;
endmodule
`endcelldefine
`default_nettype wire
