// drvhv_buf_2 -- buffer, X = A. Functional model with power pins behind USE_POWER_PINS.
// Specify delays (ns, rise:fall) are from the extracted netlist at tt, 3.3 V, 20 fF until
// the Liberty of the characterisation issue replaces them; SDF annotation overrides them.
`timescale 1ns / 1ps
`default_nettype none
`celldefine
module drvhv_buf_2 (
    output wire X,
    input  wire A
`ifdef USE_POWER_PINS
    ,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
`endif
);
    assign X = A;

    specify
        (A => X) = (0.235, 0.243);
    endspecify
endmodule
`endcelldefine
`default_nettype wire
