// Clock-gated pair of flip-flops for the workload power tests

module workload_gate (ref_clk, en, d, q, qg);
  input ref_clk;
  input en;
  input d;
  output q;
  output qg;

  wire clknet;
  wire gclk;

  sky130_fd_sc_hd__clkbuf_4 clkbuf_root (.A(ref_clk), .X(clknet));
  sky130_fd_sc_hd__dlclkp_1 gate (.CLK(clknet), .GATE(en), .GCLK(gclk));
  sky130_fd_sc_hd__dfxtp_1 \plain.state[0]$_DFF_P_  (.CLK(clknet), .D(d), .Q(q));
  sky130_fd_sc_hd__dfxtp_1 \gated.state[0]$_DFF_P_  (.CLK(gclk), .D(q), .Q(qg));
endmodule
