// 8-bit loadable counter with active-low asynchronous reset; each output bit drives a
// drvhv_buf_16 that drives the pin (pads and long wires beside HV blocks).
module counter8 (input clk, input rst_n, input load, input en, input [7:0] d, output [7:0] q);
  reg [7:0] cnt;
  always @(posedge clk or negedge rst_n)
    if (!rst_n) cnt <= 8'd0;
    else if (load) cnt <= d;
    else if (en) cnt <= cnt + 8'd1;
  genvar i;
  generate for (i = 0; i < 8; i = i + 1) begin : out
    // synthesis would not pick the x16 buffer for a pin by itself: instantiated
    (* keep *) drvhv_buf_16 drv (.A(cnt[i]), .X(q[i]));
  end endgenerate
endmodule
