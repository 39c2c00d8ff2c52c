// drvhv_dfrbp_1 -- positive-edge D flip-flop with active-low asynchronous reset RESET_B and both outputs, Q and Q_N. Functional model with power pins behind USE_POWER_PINS.
// Specify delays and timing checks (ns): tt_025C_3v30 Liberty, 0.1 ns edges, 20 fF; the
// checks take each constraint's worst (rise/fall) value; SDF from the Liberty overrides them.
`timescale 1ns / 1ps
`default_nettype none
`celldefine
module drvhv_dfrbp_1 (
    output wire Q,
    output wire Q_N,
    input  wire CLK,
    input  wire D,
    input  wire RESET_B
`ifdef USE_POWER_PINS
    ,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
`endif
);
    reg IQ;
    always @(posedge CLK or negedge RESET_B)
        if (!RESET_B) IQ <= 1'b0;
        else IQ <= D;
    assign Q = IQ;
    assign Q_N = ~IQ;

    specify
        (posedge CLK => (Q +: D)) = (0.733, 0.863);
        (RESET_B => Q) = (0.340, 0.340);
        (posedge CLK => (Q_N -: D)) = (0.979, 0.880);
        (RESET_B => Q_N) = (0.456, 0.456);
        $setup(D, posedge CLK, 0.297);
        $hold(posedge CLK, D, 0.000);
        $recovery(posedge RESET_B, posedge CLK, 0.000);
        $removal(posedge RESET_B, posedge CLK, 0.461);
        $width(posedge CLK, 0.244);
        $width(negedge CLK, 0.429);
        $width(negedge RESET_B, 0.452);
    endspecify
endmodule
`endcelldefine
`default_nettype wire
