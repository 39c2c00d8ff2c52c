// counter8 testbench: reset, count, load, wrap, hold, asynchronous reset, through the input
// level shifters; both output copies (q at VPWR, q_lv through the down-shifters) checked at each
// step. The first clock edge after every asynchronous reset counts when en is 1 and does not when
// en is 0: checked at power-up (reset with the clock stopped, so no flop has seen an edge before
// it) and after resets asserted in either clock phase, held over 0 to 3 edges, released in
// either phase, one with the clock stopped. Runs on the RTL and its Yosys netlist
// (tests/test_10f_counter8_rtl.py) and, with -DGLS, on the routed netlist (checks/block.py);
// prints one CHECK line per step (`CHECK <name> <n> PASS|FAIL`) and GLS PASS when every one passed.
`timescale 1ns / 1ps
module tb;
  reg clk = 0, run = 0, load = 0, en = 0;
  reg rst_n;           // x until the power-up reset drives it low: a falling edge the flops see
  reg [7:0] d = 8'h00;
  wire [7:0] q, q_lv;
  integer fails = 0;
`ifdef GLS
  // the routed netlist's scan chain (ports added by the flow's scan insertion)
  reg scan_en = 0, scan_in = 0;
  wire scan_out;
  reg [7:0] pattern = 8'b1011_0010, seen = 8'h00;
  integer k, ones;
  counter8 dut (.clk(clk), .rst_n(rst_n), .load(load), .en(en), .d(d), .q(q), .q_lv(q_lv), .LVPWR(1'b1),
                .scan_en_0(scan_en), .scan_in_0(scan_in), .scan_out_0(scan_out));
`else
  counter8 dut (.clk(clk), .rst_n(rst_n), .load(load), .en(en), .d(d), .q(q), .q_lv(q_lv), .LVPWR(1'b1));
`endif
  always #50 if (run) clk = ~clk;     // 10 MHz while run is 1; stopped (low) otherwise
  task check_as(input [8*10-1:0] name, input [7:0] exp, input integer id);
    if (q === exp && q_lv === exp) $display("CHECK %0s %0d PASS", name, id);
    else begin
      $display("CHECK %0s %0d FAIL q=%b q_lv=%b expected %h", name, id, q, q_lv, exp);
      fails = fails + 1;
    end
  endtask
  task check(input [7:0] exp, input integer id);
    check_as("step", exp, id);
  endtask
  task load_value(input [7:0] v);
    begin load = 1; d = v; @(negedge clk); load = 0; end
  endtask
  // an asynchronous reset with en held at e: asserted `at` ns after a falling clock edge, held
  // over `edges` rising edges (none counts) and released `rel` ns after the last of them (after
  // the assertion when there is none); the first rising edge after the release counts with e = 1
  // (q = 1) and not with e = 0 (q = 0), and with en = 1 the next one counts. Every time is off
  // the clock's 50 ns grid.
  task reset_first_edge(input e, input integer at, input integer edges, input integer rel, input integer id);
    begin
      load_value(8'h5A + id);                          // something for the reset to clear
      en = e;
      #(at) rst_n = 0;
      #5 check_as("in_reset", 8'h00, id);
      repeat (edges) @(posedge clk);
      #(rel) rst_n = 1;
      @(posedge clk); @(negedge clk);
      check_as(e ? "first_edge" : "no_count", e ? 8'h01 : 8'h00, id + 1);
      en = 1; @(negedge clk); check_as("next_edge", e ? 8'h02 : 8'h01, id + 2);
    end
  endtask
  initial begin
    // power-up: reset from 1 ns (an initialised reg makes no edge under -g2012), en already 1,
    // the clock stopped until after the release
    en = 1;
    #1 rst_n = 0;
    #119 check(8'h00, 0);                       // in reset
    rst_n = 1; #20 run = 1;                     // first rising edge at 150 ns, the first ever
    @(negedge clk); check_as("first_edge", 8'h01, 12);
    repeat (4) @(negedge clk); check(8'h05, 1);               // count
    load = 1; d = 8'hFD; @(negedge clk); load = 0; check(8'hFD, 2);   // load
    repeat (2) @(negedge clk); check(8'hFF, 3);
    @(negedge clk); check(8'h00, 4);                           // wrap
    en = 0; repeat (3) @(negedge clk); check(8'h00, 5);       // hold
    en = 1; @(negedge clk); check(8'h01, 6);
    load = 1; d = 8'hA5; @(negedge clk); load = 0; check(8'hA5, 7);
`ifdef GLS
    // scan: shift a pattern in through the chain (8 clocks), then 8 more while reading scan_out:
    // whatever order the flow chose, the bits come out as they went in, and while the pattern
    // sits in the chain the counter shows it in some bit order (its count of ones)
    en = 0; scan_en = 1;
    for (k = 7; k >= 0; k = k - 1) begin scan_in = pattern[k]; @(negedge clk); end
    ones = q[0] + q[1] + q[2] + q[3] + q[4] + q[5] + q[6] + q[7];
    if (ones == 4) $display("CHECK scan_load 9 PASS");
    else begin $display("CHECK scan_load 9 FAIL q=%b", q); fails = fails + 1; end
    for (k = 7; k >= 0; k = k - 1) begin seen[k] = scan_out; scan_in = 0; @(negedge clk); end
    if (seen === pattern) $display("CHECK scan_shift 10 PASS");
    else begin $display("CHECK scan_shift 10 FAIL out=%b in=%b", seen, pattern); fails = fails + 1; end
    scan_en = 0; en = 1;
    load = 1; d = 8'hA5; @(negedge clk); load = 0; check(8'hA5, 11);   // functional again
`endif
    #20 rst_n = 0; #10 check(8'h00, 8);                        // asynchronous reset
    // the first edge after it, en = 1 all along: released in the low phase, no edge in reset
    @(negedge clk); #10 rst_n = 1;
    @(negedge clk); check_as("first_edge", 8'h01, 13);
    // several resets: (en, asserted at, edges in reset, released after, first id)
    reset_first_edge(1, 20, 0, 10, 20);        // in the low phase, no edge in reset
    reset_first_edge(1, 70, 2, 30, 23);        // in the high phase, two edges, released high
    reset_first_edge(0, 30, 1, 20, 26);        // en = 0: the first edge does not count
    reset_first_edge(1, 60, 3, 60, 29);        // three edges, released in the low phase
    reset_first_edge(0, 80, 0, 5, 32);         // en = 0, a 10 ns pulse in the high phase
    reset_first_edge(1, 10, 1, 95, 35);        // released 5 ns before the rising edge
    // a reset while the clock is stopped (no edge during it), en = 1, then the clock restarts
    load_value(8'h3C);
    @(negedge clk); run = 0; #100 rst_n = 0; #100 check_as("in_reset", 8'h00, 38);
    #100 rst_n = 1; #90 run = 1;                 // (off the clock's 50 ns grid: no race with it)
    @(negedge clk); check_as("first_edge", 8'h01, 39);
    @(negedge clk); check_as("next_edge", 8'h02, 40);
    if (fails == 0) $display("GLS PASS");
    $finish;
  end
endmodule
