// Run of two_flop.v on our models in verilator (tests/t_views.tcl): a bit pattern through two flops
// comes out at dout one clock edge after it entered ff1 (sampled just after each edge). Prints "VERILATOR PASS" or "VERILATOR FAIL <cycle>".
module tb_verilator;
  reg clk = 1'b0, din = 1'b0;
  wire dout;
  two_flop dut (.clk(clk), .din(din), .dout(dout));
  reg [15:0] pat = 16'b1011001110001011;
  reg [17:0] seen = 18'd0;
  integer k, bad = -1;
  initial begin
    for (k = 0; k < 18; k = k + 1) begin
      din = (k < 16) ? pat[k] : 1'b0;
      #5 clk = 1'b1;
      #1 seen[k] = dout;
      #4 clk = 1'b0;
    end
    for (k = 0; k < 16; k = k + 1) if (seen[k + 1] !== pat[k] && bad < 0) bad = k;
    if (bad < 0) $display("VERILATOR PASS"); else $display("VERILATOR FAIL %0d", bad);
    $finish;
  end
endmodule
