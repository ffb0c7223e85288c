// Asynchronous-clear testbench for one cell with RESET_B (Icarus Verilog, the models of
// flow/verilog_write.tcl). Defines: CELL; LAT its latency in active edges; NEG 1 for a falling-edge
// cell; HAS_D 1 when the cell has a D pin (else it shifts a constant 1 in: a reset synchroniser);
// REC_OFF: RESET_B rises REC_OFF ns before an active edge, inside the model's recovery window
//   (negative: after the edge, inside the removal window, for a cell with zero recovery);
// PW_OFF: a RESET_B low pulse of PW_OFF ns, shorter than the model's minimum.
// Prints one line per phase (notifier toggles so far, Q); the caller judges them.
`timescale 1ns/1ps
module tb;
  reg clk = 1'b0, d = 1'b1, rb = 1'b1;
  wire q;
`ifdef HAS_D
  `CELL dut (.Q(q), .CLK(clk ^ `NEG), .D(d), .RESET_B(rb));
`else
  `CELL dut (.Q(q), .CLK(clk ^ `NEG), .RESET_B(rb));
`endif
  integer toggles = 0, n;
  always @(dut.notifier) toggles = toggles + 1;
  // LAT clean active edges, 5 ns apart
  task edges; begin for (n = 0; n < `LAT; n = n + 1) begin #3 clk = 1'b1; #2 clk = 1'b0; end end endtask
  initial begin
    // Q set: D = 1 (or the constant 1) through every stage
    edges;
    #1 $display("SET toggles=%0d q=%b", toggles, q);
    // clear: Q low at once, with no clock edge
    #2 rb = 1'b0;
    #1 $display("CLEAR toggles=%0d q=%b", toggles, q);
    // held low, clock edges do nothing
    edges;
    #1 $display("HELD toggles=%0d q=%b", toggles, q);
    // released well before the edges: Q back to 1 only after LAT edges (0 after LAT-1)
    #1 rb = 1'b1;
    for (n = 0; n < `LAT - 1; n = n + 1) begin #3 clk = 1'b1; #2 clk = 1'b0; end
    #1 $display("EARLY toggles=%0d q=%b", toggles, q);
    #3 clk = 1'b1; #2 clk = 1'b0;
    #1 $display("RELEASE toggles=%0d q=%b", toggles, q);
    // recovery/removal violation: released REC_OFF before an active edge (after it when REC_OFF < 0:
    // a cell whose recovery is 0 or less, inside its removal window then)
    #1 rb = 1'b0;
    fork
      #(3 - `REC_OFF) rb = 1'b1;
      #3 clk = 1'b1;
    join
    #2 clk = 1'b0;
    #1 $display("RECOVERY toggles=%0d q=%b", toggles, q);
    // a clear ends the X; then a RESET_B pulse too short for the model
    #1 rb = 1'b0;
    #1 $display("CLEARX toggles=%0d q=%b", toggles, q);
    #2 rb = 1'b1;
    #2 rb = 1'b0; #(`PW_OFF) rb = 1'b1;
    #1 $display("WIDTH toggles=%0d q=%b", toggles, q);
    $finish;
  end
endmodule
