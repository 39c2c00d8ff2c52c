// drvhv_fill_4 -- filler: rails, nwell and hvi only; no devices
// No logic: an empty module whose only ports are the supplies (behind USE_POWER_PINS,
// as the flow expects for physical-only cells).
`timescale 1ns / 1ps
`default_nettype none
module drvhv_fill_4 (
`ifdef USE_POWER_PINS
    inout wire VPWR,
    inout wire VGND
`endif
);
endmodule
`default_nettype wire
