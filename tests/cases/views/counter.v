// A small registered design (tests/t_views.tcl, yosys): a 4-bit counter with synchronous clear
// and enable, and a 3-stage shift register. 7 flip-flops, no asynchronous reset (our flops have none).
module counter (clk, clr, en, sin, count, sout);
  input clk, clr, en, sin;
  output reg [3:0] count;
  output sout;
  reg [2:0] sh;
  always @(posedge clk) begin
    if (clr) count <= 4'd0;
    else if (en) count <= count + 4'd1;
    sh <= {sh[1:0], sin};
  end
  assign sout = sh[2];
endmodule
