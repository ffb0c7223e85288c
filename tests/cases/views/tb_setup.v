// Timing-check testbench for one cell of lib/oxbow_sg13g2.v (tests/t_views.tcl, Icarus Verilog).
// Defines from the test: CELL; LAT: its latency in clock edges (2 for a synchroniser);
// SU_OFF/SU_DIR: D changes to SU_DIR SU_OFF ns before a rising CLK edge (negative: after it), inside
// the model's setup window (a setup violation); H_OFF/H_DIR: D changes to H_DIR H_OFF ns after the
// edge (negative: before it), inside the hold window (a hold violation).
// RST: defined for a cell with RESET_B (held high here).
// NEG: 1 for a falling-edge cell (its CLK is the complement of clk, so every rising clk edge
// below is its active edge).
// Prints one line per phase: notifier toggles so far and Q; the test judges them.
`timescale 1ns/1ps
module tb;
  reg clk = 1'b0, d = 1'b0;
  wire q;
`ifdef RST
  `CELL dut (.Q(q), .CLK(clk ^ `NEG), .D(d), .RESET_B(1'b1));   // a cell with a clear: held inactive
`else
  `CELL dut (.Q(q), .CLK(clk ^ `NEG), .D(d));
`endif
  integer toggles = 0, n;
  localparam [0:0] SD = `SU_DIR, HD = `H_DIR;   // the directions as single bits
  always @(dut.notifier) toggles = toggles + 1;
  // LAT clean rising edges, 5 ns apart, D steady
  task edges; begin for (n = 0; n < `LAT; n = n + 1) begin #3 clk = 1'b1; #2 clk = 1'b0; end end endtask
  initial begin
    // clean capture: D settles 3 ns before each edge
    d = ~SD;  edges;
    d = SD;   edges;
    #1 $display("CLEAN toggles=%0d q=%b want=%b", toggles, q, SD);
    // setup violation: old value captured cleanly, new value SU_OFF before the edge
    d = ~SD;  edges;
    if (`SU_OFF >= 0) begin #(3 - `SU_OFF) d = SD; #(`SU_OFF) clk = 1'b1; end
    else begin #3 clk = 1'b1; #(-(`SU_OFF)) d = SD; end
    #2 clk = 1'b0;
    #1 $display("SETUP toggles=%0d q=%b", toggles, q);
    // recovers on clean edges
    d = ~HD;   edges;
    #1 $display("RECOVER toggles=%0d q=%b want=%b", toggles, q, ~HD);
    // hold violation: D changes H_OFF after the edge
    if (`H_OFF >= 0) begin #3 clk = 1'b1; #(`H_OFF) d = HD; end
    else begin #(3 + `H_OFF) d = HD; #(-(`H_OFF)) clk = 1'b1; end
    #2 clk = 1'b0;
    #1 $display("HOLD toggles=%0d q=%b", toggles, q);
    $finish;
  end
endmodule
