# Lab 6: synchronisers (data only: read by flow/ and tests/).
set lab(name)      "Synchronisers"
set lab(cells)     {ox_sync2_1 ox_sync2_2 ox_sync3_1 ox_sync3_2 ox_sync2r_1 ox_sync2r_2 ox_rsync_1 ox_rsync_2}
set lab(pins)      {D input CLK input Q output VDD inout VSS inout}
set lab(function)  "Q <= D two (sync2, sync2r) or three (sync3) rising CLK edges later; RESET_B low clears Q at once, without a clock (sync2r, rsync), and after it rises the reset synchroniser rsync raises Q on the second rising CLK edge"
set lab(latency)   {ox_sync2_1 2 ox_sync2_2 2 ox_sync3_1 3 ox_sync3_2 3 ox_sync2r_1 2 ox_sync2r_2 2 ox_rsync_1 2 ox_rsync_2 2}
# built from lab-1 flops, which must be built first (make orders it)
set lab(subcells)  {ox_sync2_1 ox_dfftg_1 ox_sync2_2 ox_dfftg_2 ox_sync3_1 ox_dfftg_1 ox_sync3_2 ox_dfftg_2
                    ox_sync2r_1 ox_dfrtg_1 ox_sync2r_2 ox_dfrtg_2 ox_rsync_1 ox_dfrtg_1 ox_rsync_2 ox_dfrtg_2}
# width targets in CoreSites: two lab-1 flops side by side (two sg13g2_dfrbpq_1 are 54)
set lab(target_sites) {ox_sync2_1 42 ox_sync2_2 46 ox_sync3_1 63 ox_sync3_2 69
                       ox_dfrtg_1 27 ox_dfrtg_2 30 ox_sync2r_1 54 ox_sync2r_2 60 ox_rsync_1 57 ox_rsync_2 63}
# (the resettable flop ox_dfrtg_1 is as wide as the kit's sg13g2_dfrbpq_1, 27; its synchronisers
# two of them, the reset synchroniser 3 more for its own tie-high)
# the first stage's output net in the staff extraction (Magic names it after the second stage's
# D pin): the datasheet's first-stage figures and the metastability bench time it
set lab(probe)     {ox_sync2_1 ox_dfftg_1_1/D ox_sync2_2 ox_dfftg_2_1/D ox_sync3_1 ox_dfftg_1_1/D ox_sync3_2 ox_dfftg_2_1/D
                   ox_sync2r_1 ox_dfrtg_1_1/D ox_sync2r_2 ox_dfrtg_2_1/D
                    ox_rsync_1 ox_dfrtg_1_1/D ox_rsync_2 ox_dfrtg_2_1/D}
# grading (flow/grade.tcl): band on the reference figures in reference.txt beside this file.
# Timing from the t_DQ sweep through both stages (latency 2): clk_q = CLK (the edge after the
# capturing one) to Q, dq_min = the smallest t_D,clk + clk_q, i.e. the earliest data still
# captured plus the output delay.  The lab-1 staff flops are provided as subcells.
set lab(band)      {clk_q_ps 1.10 dq_min_ps 1.10 area_um2 1.15}
set lab(marks)     {DRC 20 LVS 20 function 20 timing 30 area 10}
set lab(area_peer) {sg13g2_dfrbpq_1 2}
# resettable cells: the asynchronous reset pin and its active level (flow/bench_function.tcl
# clears Q with the clock stopped and counts the synchronous release edges = the latency), and
# the reset synchroniser's D, tied high inside (not a pin)
set lab(reset)     {ox_dfrtg_1 {RESET_B low} ox_dfrtg_2 {RESET_B low} ox_sync2r_1 {RESET_B low} ox_sync2r_2 {RESET_B low} ox_rsync_1 {RESET_B low} ox_rsync_2 {RESET_B low}}
set lab(tied)      {ox_rsync_1 {D 1} ox_rsync_2 {D 1}}
# the reset synchroniser has no D: its benches drive RESET_B as the data (rising only: the
# synchronous release; the asynchronous assertion is the function bench's), so its clk_q is the
# release's CLK-to-Q and dq_min the smallest RESET_B-rise-to-Q less the two clock periods
set lab(dpin)      {ox_rsync_1 {RESET_B r} ox_rsync_2 {RESET_B r}}
# a cell's own function text (datasheets, flow/datasheet.tcl, and the grader's function line) and
# the subcell flop's kit peer
set lab(cell_function)  {ox_dfrtg_1 "Q <= D on rising CLK; RESET_B low clears Q at once, without a clock" ox_dfrtg_2 "Q <= D on rising CLK; RESET_B low clears Q at once, without a clock"
                         ox_rsync_1 "RESET_B low clears Q at once, without a clock; after RESET_B rises, Q rises on the second rising CLK edge (the first stage's D is tied high inside)"
                         ox_rsync_2 "RESET_B low clears Q at once, without a clock; after RESET_B rises, Q rises on the second rising CLK edge (the first stage's D is tied high inside)"}
set lab(cell_area_peer) {ox_dfrtg_1 {sg13g2_dfrbpq_1 1} ox_dfrtg_2 {sg13g2_dfrbpq_1 1}}
# cells signed off and graded but not yet characterised (flow/views_cells.tcl leaves them out of the
# Liberty, Verilog and block until `make lib CELL=<cell>` and this list loses them): none today
set lab(views_pending) {}
