// Two of our flops in a row (tests/t_views.tcl, OpenSTA): din -> ff1 -> ff2 -> dout.
module two_flop (clk, din, dout);
  input clk, din;
  output dout;
  wire q1;
  ox_dfftg_1 ff1 (.CLK(clk), .D(din), .Q(q1));
  ox_dfftg_1 ff2 (.CLK(clk), .D(q1), .Q(dout));
endmodule
