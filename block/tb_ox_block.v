// block/tb_ox_block.v -- self-checking gate-level testbench of the routed block (flow/block_signoff.tcl).
// Compiled with the routed netlist, lib/oxbow_sg13g2.v and the kit's Verilog (iverilog -gspecify: our
// models' $setuphold / $width checks are live; a violation turns a flop to X); with -DOX_SDF="<file>"
// (and -ginterconnect) the routed block's SDF is back-annotated: cell and net delays from STA.
// Time precision 1 ps: the half periods (e.g. 3.125 ns) must be exact, or the two clocks drift
// against each other and the phases below do not hold.
// ox_block.vh (flow/block_rtl.tcl) gives W (counter bits), NSTAGES (pipeline stages, +1 each), NQN,
// and the clock periods TA, TB (ns, block/block.tcl; their ratio 5:4 is what the phases below rely on).
// The two clocks are asynchronous in the design; here their phases are chosen so that the gray
// bits never change inside a synchroniser's setup/hold window (a real crossing may go metastable;
// the model would say X, which is no test of the logic).
// Checks, sampled 0.3 ns before each rising clk_b edge (after every stage, either edge, settled):
//   after reset (rst_a in clk_a; arst_n, released on clk_b through the reset synchronisers, clears
//   the resettable cells) and flush, dout = NSTAGES (mod 2^W) and qn_ok = 1;
//   while inc_a pulses K times (once every 4 clk_a cycles): dout only ever holds or steps by +1,
//   never X, qn_ok stays 1; at the end dout = K + NSTAGES (mod 2^W) and exactly K steps were seen;
//   each sync_l<n> bus (the gray count through the longer-latency synchronisers, ox_block_x.vh)
//   likewise: decoded, holds or steps +1, never X, exactly K steps, ends at K (mod 2^W).
`timescale 1ns/1ps
module tb_ox_block;
  `include "ox_block.vh"
  localparam K = (1 << W) + 3;       // wraps the counter once
  reg clk_a = 0, clk_b = 0, rst_a = 1, arst_n = 0, inc_a = 0;
  wire [W-1:0] dout;
  wire qn_ok;
  ox_block dut (.clk_a(clk_a), .clk_b(clk_b), .rst_a(rst_a), .arst_n(arst_n), .inc_a(inc_a), .dout(dout), .qn_ok(qn_ok) `OX_XPORTS);
  // clk_a rises at TA k + TA/2 (gray bits change ~0.1-0.3 ns later without SDF, ~0.4 ns with it, and
  // clk_b reaches the synchronisers ~0.25 ns after its port); clk_b rises at TB m + 0.275 TB:
  // with TA:TB = 5:4 the closest clk_b edge to a gray change is about 0.15 TB away on either side
`ifdef OX_SDF
  // the routed block's SDF (flow/block_sdf.tcl: OpenSTA at tt with SPEF): cell and net delays
  // (Icarus reads the first two arguments only; the min/typ/max choice is iverilog's -T option)
  initial $sdf_annotate(`OX_SDF, dut);
`endif
  always #(TA/2) clk_a = ~clk_a;
  initial begin #(0.275*TB); clk_b = 1; forever #(TB/2) clk_b = ~clk_b; end

  integer errors = 0, steps = 0, checking = 0, i;
  reg [W-1:0] prev;
  reg [8*200-1:0] seq;
  // the delay of each dout change after the last clk_b edge (either edge), min and max over the
  // checked run: flow/block_signoff.tcl compares it with STA's arrival at the dout ports, which
  // shows the annotation took effect (without the SDF the kit's clock and output buffers have 0 delay)
  realtime t_ckb = 0.0, dq_min = 1.0e9, dq_max = -1.0;
  always @(clk_b) t_ckb = $realtime;
  always @(dout) if (checking) begin
    if ($realtime - t_ckb < dq_min) dq_min = $realtime - t_ckb;
    if ($realtime - t_ckb > dq_max) dq_max = $realtime - t_ckb;
  end
  initial seq = "";
  // gray -> binary (the sync_l<n> buses carry the gray count)
  function [W-1:0] g2b(input [W-1:0] g);
    integer j;
    begin g2b[W-1] = g[W-1]; for (j = W - 2; j >= 0; j = j - 1) g2b[j] = g2b[j+1] ^ g[j]; end
  endfunction
  `include "ox_block_x.vh"
  // sample 0.3 ns before each rising clk_b edge
  always @(negedge clk_b) begin
    #(TB/2 - 0.3);
    if (checking) begin
      if (^dout === 1'bx || qn_ok !== 1'b1) begin
        errors = errors + 1;
        if (errors < 5) $display("FAIL t=%0t dout=%b qn_ok=%b", $time, dout, qn_ok);
      end else if (dout == prev + 1'b1) begin
        steps = steps + 1; prev = dout; $sformat(seq, "%0s %0d", seq, dout);
      end else if (dout != prev) begin
        errors = errors + 1;
        if (errors < 5) $display("FAIL t=%0t dout %0d after %0d (only +1 steps allowed)", $time, dout, prev);
        prev = dout;
      end
    end
  end

  initial begin
    repeat (4) @(posedge clk_a);
    #0.5 rst_a = 0; arst_n = 1;
    // flush the synchronisers and the pipeline
    repeat (NSTAGES + 8) @(posedge clk_b);
    #(TB - 0.3);
    if (dout !== NSTAGES % (1 << W) || qn_ok !== 1'b1) begin
      errors = errors + 1;
      $display("FAIL after reset: dout=%b (want %0d) qn_ok=%b", dout, NSTAGES % (1 << W), qn_ok);
    end
    prev = dout; checking = 1;
    for (i = 0; i < K; i = i + 1) begin
      @(posedge clk_a); #0.5 inc_a = 1;
      @(posedge clk_a); #0.5 inc_a = 0;
      repeat (2) @(posedge clk_a);
    end
    repeat (NSTAGES + 8) @(posedge clk_b);
    @(negedge clk_b); #(TB/2);
    checking = 0;
    if (dout !== (K + NSTAGES) % (1 << W)) begin
      errors = errors + 1; $display("FAIL end: dout=%0d, want %0d", dout, (K + NSTAGES) % (1 << W));
    end
    if (steps != K) begin errors = errors + 1; $display("FAIL %0d +1 steps seen, want %0d", steps, K); end
    xcheck_end;
    $display("sequence:%0s", seq);
    $display("dout after clk_b edge: min %.4f max %.4f ns", dq_min, dq_max);
    if (errors == 0) $display("PASS tb_ox_block: %0d increments crossed clk_a->clk_b through %0d stages (W=%0d, %0d with Q_N): dout %0d", K, NSTAGES, W, NQN, dout);
    else $display("FAIL tb_ox_block: %0d errors", errors);
    $finish;
  end
endmodule
