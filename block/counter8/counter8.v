// counter8: 8-bit loadable counter with active-low asynchronous reset, the routed block that
// proves DRVHV_SKY130A cells place and route. It sits beside a 1.8 V core: its data and control
// inputs arrive from that domain through drvhv_lsup level shifters (the clock comes in at VPWR,
// as from a clock source on the 3.3 V side: CTS builds its tree from the port), and each output
// bit leaves twice, through a drvhv_buf_16 at VPWR (pads and long wires beside HV blocks) and
// through a drvhv_lsdn to the 1.8 V domain (q_lv). LVPWR, the 1.8 V domain's supply, is a port
// of the block: the shifters' LVPWR pins join it by the platform's global connection and the
// router wires it (platform/drvhv/global_connect.tcl). Cells that synthesis would not pick for
// this logic by itself are instantiated by name (and kept, see keep.tcl) on real nets: a "count
// enable qualifier" that is logically 1 in every cycle, the first after an asynchronous reset
// included (it ANDs en with a function of tie cells, a status latch and the kept flops whose
// result is always 1), so the counter counts on every enabled edge and every cell of the library
// sits on a path that the gate-level simulation exercises; the qualifier's first chain runs
// through the two tri-state drivers (enabled), an antenna diode sits on its last net; the enable
// comes in through the Schmitt input.
// Scan: the flow (platform/drvhv/scan_replace.tcl, scan_chain.tcl) turns the counter's eight
// flops into drvhv_sdfrtp_1 and stitches them into one chain with ports scan_en_0, scan_in_0 and
// scan_out_0; the RTL has no such ports, the testbench drives them on the routed netlist only.
module counter8 (input clk, input rst_n, input load, input en, input [7:0] d, output [7:0] q,
                 output [7:0] q_lv, input LVPWR);
  reg [7:0] cnt;
  wire rst_n_hv, load_hv, en_hv;
  wire [7:0] d_hv;
  // the 1.8 V domain's inputs, shifted up to VPWR (the reset, with the most fanout, on a _4)
  (* keep *) drvhv_lsup_4 keep_ls_rst (.A(rst_n), .X(rst_n_hv));
  (* keep *) drvhv_lsup_1 keep_ls_load (.A(load), .X(load_hv));
  (* keep *) drvhv_lsup_1 keep_ls_en (.A(en), .X(en_hv));
  // the enable, a slow signal from a sensor block, through the Schmitt input
  wire en_s;
  (* keep *) drvhv_schmitt_1 keep_sch (.A(en_hv), .X(en_s));
  wire hi, lo, st, q1, q2, q3, q4, q5, q6, q7, q8, q9, q10, q11, q12, q13, q14, ok1, ok;
  // ties: the library's only constant sources (never a rail on a gate)
  (* keep *) drvhv_tiehi keep_hi (.HI(hi));
  (* keep *) drvhv_tielo keep_lo (.LO(lo));
  // status latch: transparent while en is high, holds the counter's LSB otherwise
  (* keep *) drvhv_dlxtp_1 keep_st (.D(cnt[0]), .GATE(en_s), .Q(st));
  // qualifier chain over every drive and gate; each stage's side inputs are ties, so the
  // chain's output is 1 whatever st is: ok = 1
  (* keep *) drvhv_inv_2  keep_c1  (.A(st), .Y(q1));                    // !st
  (* keep *) drvhv_inv_4  keep_c2  (.A(q1), .Y(q2));                    // st
  (* keep *) drvhv_inv_8  keep_c3  (.A(q2), .Y(q3));                    // !st
  (* keep *) drvhv_inv_16 keep_c4  (.A(q3), .Y(q4));                    // st
  (* keep *) drvhv_buf_4  keep_c5  (.A(q4), .X(q5));                    // st
  (* keep *) drvhv_buf_8  keep_c6  (.A(q5), .X(q6));                    // st
  (* keep *) drvhv_nand2_2 keep_c7 (.A(q6), .B(hi), .Y(q7));            // !st
  (* keep *) drvhv_nand2_4 keep_c8 (.A(q7), .B(hi), .Y(q8));            // st
  (* keep *) drvhv_nor2_1 keep_c9  (.A(q8), .B(lo), .Y(q9));            // !st
  (* keep *) drvhv_nor2_2 keep_c10 (.A(q9), .B(lo), .Y(q10));           // st
  (* keep *) drvhv_aoi21_1 keep_c11 (.A1(q10), .A2(hi), .B1(lo), .Y(q11));   // !st
  (* keep *) drvhv_oai21_1 keep_c12 (.A1(q11), .A2(lo), .B1(hi), .Y(q12));   // st
  (* keep *) drvhv_mux2_1 keep_c13 (.A0(q12), .A1(q11), .S(q12), .X(q13));  // st ? !st : st = 0
  (* keep *) drvhv_nand3_1 keep_c14 (.A(q13), .B(hi), .C(hi), .Y(q14));     // 1
  // the tri-state drivers, each enabled by a tie and alone on its line (synthesis, Yosys's
  // check, refuses a net with two drivers: a shared line is for a hand-built bus)
  wire z1, z2, q15;
  (* keep *) drvhv_einvp_1 keep_tz1 (.A(q14), .TE(hi), .Z(z1));              // !q14 = 0
  (* keep *) drvhv_ebufn_2 keep_tz2 (.A(z1), .TE_B(lo), .Z(z2));             // 0
  (* keep *) drvhv_inv_1 keep_c16 (.A(z2), .Y(q15));                         // 1
  (* keep *) drvhv_buf_2 keep_c15 (.A(q15), .X(ok1));                        // 1
  // the second-release gates on a chain of their own from the tie cells, each stage's
  // side inputs tied so that the chain's output r18 is 1; it joins ok through drvhv_and2_1
  wire r1, r2, r3, r4, r5, r6, r7, r8, r9, r10, r11, r12, r13, r14, r15, r16, r17, r18;
  (* keep *) drvhv_and2_2 keep_d2  (.A(hi), .B(hi), .X(r1));                          // 1
  (* keep *) drvhv_and2_4 keep_d3  (.A(r1), .B(hi), .X(r2));                          // 1
  (* keep *) drvhv_or2_1  keep_d4  (.A(r2), .B(lo), .X(r3));                          // 1
  (* keep *) drvhv_or2_2  keep_d5  (.A(r3), .B(lo), .X(r4));                          // 1
  (* keep *) drvhv_or2_4  keep_d6  (.A(r4), .B(lo), .X(r5));                          // 1
  (* keep *) drvhv_and3_1 keep_d7  (.A(r5), .B(hi), .C(hi), .X(r6));                 // 1
  (* keep *) drvhv_or3_1  keep_d8  (.A(r6), .B(lo), .C(lo), .X(r7));                 // 1
  (* keep *) drvhv_nor3_1 keep_d9  (.A(r7), .B(lo), .C(lo), .Y(r8));                 // 0
  (* keep *) drvhv_a21o_1 keep_d10 (.A1(r8), .A2(hi), .B1(lo), .X(r9));              // 0
  (* keep *) drvhv_o21a_1 keep_d11 (.A1(r9), .A2(lo), .B1(hi), .X(r10));             // 0
  (* keep *) drvhv_a22oi_1 keep_d12 (.A1(r10), .A2(hi), .B1(lo), .B2(lo), .Y(r11));   // 1
  (* keep *) drvhv_o22ai_1 keep_d13 (.A1(r11), .A2(lo), .B1(hi), .B2(hi), .Y(r12));   // 0
  (* keep *) drvhv_nor2_4 keep_d14 (.A(r12), .B(lo), .Y(r13));                        // 1
  (* keep *) drvhv_xor2_1 keep_d15 (.A(r13), .B(lo), .Y(r14));                        // 1
  (* keep *) drvhv_xnor2_1 keep_d16 (.A(r14), .B(hi), .Y(r15));                       // 1
  (* keep *) drvhv_mux2i_1 keep_d17 (.A0(r15), .A1(r15), .S(lo), .Y(r16));            // 0
  (* keep *) drvhv_inv_1 keep_d18 (.A(r16), .Y(r17));                                 // 1
  (* keep *) drvhv_buf_2 keep_d19 (.A(r17), .X(r18));                                 // 1
  wire ok0;
  (* keep *) drvhv_and2_1 keep_d1  (.A(ok1), .B(r18), .X(ok0));                      // 1
  // the third-release cells on a chain of their own from the ties, each stage's side inputs
  // tied so that the chain's outputs u20 and u18 are 1 and 0 (the flops' D below). The
  // clock-tree cells (dont_use for logic: CTS places them in the clock tree) and the delay cell
  // (for hold repair) are instantiated here by name so that the block holds every cell
  wire u1, u2, u3, u4, u5, u6, u6s, u7, u7c, u8, u9, u10, u11, u12, u13, u14, u15, u16, u17, u18, u19,
       u20;
  (* keep *) drvhv_nand2_8 keep_e1  (.A(hi), .B(lo), .Y(u1));                                 // 1
  (* keep *) drvhv_xor2_2  keep_e2  (.A(u1), .B(lo), .Y(u2));                                 // 1
  (* keep *) drvhv_xnor2_2 keep_e3  (.A(u2), .B(hi), .Y(u3));                                 // 1
  (* keep *) drvhv_mux2_4  keep_e4  (.A0(lo), .A1(u3), .S(hi), .X(u4));                       // 1
  (* keep *) drvhv_mux4_1  keep_e5  (.A0(lo), .A1(lo), .A2(lo), .A3(u4), .S0(hi), .S1(hi), .X(u5));  // 1
  (* keep *) drvhv_ha_1    keep_e6  (.A(u5), .B(hi), .COUT(u6), .SUM(u6s));                   // 1, 0
  (* keep *) drvhv_fa_1    keep_e7  (.A(u6), .B(u6s), .CIN(lo), .COUT(u7c), .SUM(u7));        // 0, 1
  (* keep *) drvhv_clkinv_1  keep_e8  (.A(u7), .Y(u8));                                       // 0
  (* keep *) drvhv_clkinv_2  keep_e9  (.A(u8), .Y(u9));                                       // 1
  (* keep *) drvhv_clkinv_4  keep_e10 (.A(u9), .Y(u10));                                      // 0
  (* keep *) drvhv_clkinv_8  keep_e11 (.A(u10), .Y(u11));                                     // 1
  (* keep *) drvhv_clkinv_16 keep_e12 (.A(u11), .Y(u12));                                     // 0
  (* keep *) drvhv_clkbuf_1  keep_e13 (.A(u12), .X(u13));                                     // 0
  (* keep *) drvhv_clkbuf_2  keep_e14 (.A(u13), .X(u14));                                     // 0
  (* keep *) drvhv_clkbuf_4  keep_e15 (.A(u14), .X(u15));                                     // 0
  (* keep *) drvhv_clkbuf_8  keep_e16 (.A(u15), .X(u16));                                     // 0
  (* keep *) drvhv_clkbuf_16 keep_e17 (.A(u16), .X(u17));                                     // 0
  (* keep *) drvhv_dlygate4  keep_e18 (.A(u17), .X(u18));                                     // 0
  (* keep *) drvhv_nor2_1    keep_e19 (.A(u18), .B(u7c), .Y(u19));                            // 1
  (* keep *) drvhv_dlxtn_1   keep_ff3 (.D(u19), .GATE_N(lo), .Q(u20));                        // 1 (transparent)
  // the flops, kept as themselves (dont_touch: scan insertion leaves them; the counter's own
  // flops become drvhv_sdfrtp_1 on the scan chain), all on the block clock and reset. After an
  // asynchronous reset each reset flop shows its reset value until the first clock edge and its
  // D (a tie, or a constant of the chain above) from then on, so each is f or !f, f being 0
  // before that edge and 1 after it; the qualifier compares them in pairs that agree in both
  // phases, so it is 1 on the first edge after reset as on every later one (a flop that missed
  // its reset or a capture would stop the count)
  wire f, u21, u21m, u22, us, ur, urn, g1, g2, g3, u23, u24;
  (* keep *) drvhv_dfrtp_1 keep_ff  (.CLK(clk), .D(hi), .RESET_B(rst_n_hv), .Q(f));                 // f
  (* keep *) drvhv_dfrtp_4 keep_ff2 (.CLK(clk), .D(u20), .RESET_B(rst_n_hv), .Q(u22));              // f
  (* keep *) drvhv_dfstp_1 keep_ff5 (.CLK(clk), .D(u18), .SET_B(rst_n_hv), .Q(us));                 // !f
  (* keep *) drvhv_dfrbp_1 keep_ff6 (.CLK(clk), .D(u20), .RESET_B(rst_n_hv), .Q(ur), .Q_N(urn));    // f, !f
  (* keep *) drvhv_xnor2_1 keep_e22 (.A(u22), .B(ur), .Y(g1));                                // f == f: 1
  (* keep *) drvhv_xnor2_1 keep_e23 (.A(us), .B(urn), .Y(g2));                                // !f == !f: 1
  (* keep *) drvhv_xor2_1  keep_e24 (.A(f), .B(us), .Y(g3));                                  // f != !f: 1
  (* keep *) drvhv_and3_1  keep_e20 (.A(g1), .B(g2), .C(g3), .X(u23));                        // 1
  (* keep *) drvhv_buf_2   keep_e21 (.A(u23), .X(u24));                                       // 1
  // the flop without reset holds an unknown value until its first edge (at power-up the reset
  // does not reach it): the mux shows the tie until the first edge after reset (f = 0) and the
  // flop's Q, by then 1, after it
  (* keep *) drvhv_dfxtp_1 keep_ff4 (.CLK(clk), .D(u20), .Q(u21));                            // x, then 1
  (* keep *) drvhv_mux2_1  keep_e25 (.A0(hi), .A1(u21), .S(f), .X(u21m));                     // 1
  (* keep *) drvhv_and3_1  keep_d0  (.A(ok0), .B(u21m), .C(u24), .X(ok));                     // 1
  (* keep *) drvhv_diode_2 keep_diode (.DIODE(ok));                         // antenna diode, no logic
  // decaps: two kept here for the usage check; the filler (fill_rows.tcl, before routing) adds more
  (* keep *) drvhv_decap_8 keep_dc8 ();
  (* keep *) drvhv_decap_4 keep_dc4 ();
  always @(posedge clk or negedge rst_n_hv)
    if (!rst_n_hv) cnt <= 8'd0;
    else if (load_hv) cnt <= d_hv;
    else if (en_s & ok) cnt <= cnt + 8'd1;
  genvar i;
  generate for (i = 0; i < 8; i = i + 1) begin : out
    (* keep *) drvhv_lsup_1 keep_ls_d (.A(d[i]), .X(d_hv[i]));
    (* keep *) drvhv_buf_16 keep_drv (.A(cnt[i]), .X(q[i]));
    // the 1.8 V copy: the MSB on the stronger down-shifter
    if (i == 7) begin : msb
      (* keep *) drvhv_lsdn_4 keep_lv (.A(cnt[i]), .X(q_lv[i]));
    end else begin : plain
      (* keep *) drvhv_lsdn_1 keep_lv (.A(cnt[i]), .X(q_lv[i]));
    end
  end endgenerate
endmodule
