# block/block.tcl -- the OpenROAD block (data only: read by flow/block_rtl.tcl, flow/block.mk's
# helpers and tests/t_block.tcl).  Two clock domains: a gray-coded counter in clk_a crosses into
# clk_b through our ox_sync2_* cells; in clk_b a pipeline with one stage per flop of the library
# (every cell of labs/*/lab.tcl with latency 1 present in the committed Liberty and LEF; stages on
# the cell's own clock edge, lab(edge)).  Periods in ns.
set block(name)     ox_block
set block(width)    4
# clk_b 5.5 ns (clk_a 6.875: the testbench's 5:4 phases): the pipeline has half-cycle paths at the
# falling-edge stages (the skew-tolerant flops, clk-to-Q 0.4-0.8 ns: ox_stffse_2's Q_N into qn_ok
# was the worst tt path, 0.001 ns slack at 5.0 ns with every library cell in; 4.0 ns was 0.27 ns short)
set block(clk_a)    6.875
set block(clk_b)    5.5
# input / output delay, fraction of the period
set block(io_pct)   0.2
# die and core (um): PDN needs a core at least ~65 um wide and a 17.5 um die-to-core margin
set block(die)      {0 0 140 140}
set block(core)     {20 20 120 120}
# the kit's flip-flops are dont_use so that inferred registers map to ours
set block(kit_flops) {sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dfrbpq_1 sg13g2_dfrbpq_2 sg13g2_sdfbbp_1
                      sg13g2_sdfrbp_1 sg13g2_sdfrbp_2 sg13g2_sdfrbpq_1 sg13g2_sdfrbpq_2}
