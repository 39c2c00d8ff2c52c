// drvhv_inv_8 -- inverter, Y = !A. Functional model with power pins behind USE_POWER_PINS.
// Specify delays (ns, rise:fall) are from the extracted netlist at tt, 3.3 V, 80 fF until
// the Liberty of the characterisation issue replaces them; SDF annotation overrides them.
`timescale 1ns / 1ps
`default_nettype none
`celldefine
module drvhv_inv_8 (
    output wire Y,
    input  wire A
`ifdef USE_POWER_PINS
    ,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
`endif
);
    assign Y = !A;

    specify
        (A => Y) = (0.107, 0.116);
    endspecify
endmodule
`endcelldefine
`default_nettype wire
