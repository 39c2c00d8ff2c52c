// drvhv_dlxtp_1 -- transparent-high D latch (D, GATE, Q). Functional model with power pins behind USE_POWER_PINS.
// Specify delays and timing checks (ns): tt_025C_3v30 Liberty, 0.1 ns edges, 20 fF; the
// checks take each constraint's worst (rise/fall) value; SDF from the Liberty overrides them.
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

    specify
        (D => Q) = (0.463, 0.603);
        (posedge GATE => (Q +: D)) = (0.744, 0.635);
        $setup(D, negedge GATE, 0.289);
        $hold(negedge GATE, D, 0.055);
        $width(posedge GATE, 0.300);
    endspecify
endmodule
`endcelldefine
`default_nettype wire
