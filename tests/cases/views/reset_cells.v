// The RESET_B test cells (flow/lib_char.tcl on tests/fixtures/views/tst_*.spice) for OpenSTA
// (tests/cases/views/reset_proof.tcl): a flop, a 2-flop synchroniser with clear and a reset
// synchroniser, on one clock and one reset.
module reset_cells (clk, rb, din, q1, q1n, q2, q3);
  input clk, rb, din;
  output q1, q1n, q2, q3;
  tst_dfrbp_1 u1 (.CLK(clk), .D(din), .RESET_B(rb), .Q(q1), .Q_N(q1n));
  tst_sync2r_1 u2 (.CLK(clk), .D(din), .RESET_B(rb), .Q(q2));
  tst_rsync_1 u3 (.CLK(clk), .RESET_B(rb), .Q(q3));
endmodule
