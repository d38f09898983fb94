// Small flat netlist in the form that yosys writes for the sequencer
// (one bit per net, no assigns), for tests/test_gate_netlist.py.
module pair(clk, rst_n, a, q);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input a;
  wire a;
  output q;
  wire q;
  wire _0_;
  sky130_fd_sc_hd__inv_1 _1_ (
    .A(a),
    .Y(_0_)
  );
  sky130_fd_sc_hd__dfrtp_1 _2_ (
    .CLK(clk),
    .D(_0_),
    .Q(q),
    .RESET_B(rst_n)
  );
endmodule
