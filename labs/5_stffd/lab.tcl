# Lab 5: differential skew-tolerant flip-flop (STFF-D, Nedovic, Oklobdzija, Walker, ISSCC 2002,
# 19.5) (data only: read by flow/ and tests/).
set lab(name)      "Differential skew-tolerant flip-flop (STFF-D)"
set lab(cells)     {ox_stffd_1}
set lab(pins)      {D input CLK input Q output Q_N output VDD inout VSS inout}
set lab(function)  "Q <= D on falling CLK; Q_N = !Q"
# the paper's cell evaluates after the falling clock edge (as lab 4's STFF-SE); the pin keeps the
# kit's name CLK and every view models it as falling-edge
set lab(edge)      {ox_stffd_1 fall}
set lab(latency)   {ox_stffd_1 1}
set lab(kit_peer)  sg13g2_dfrbp_1
# layout width target in CoreSites (0.48 um): the kit's sg13g2_dfrbp_1 is 29, lab 4's STFF-SE 45, this cell 45
set lab(target_sites) {ox_stffd_1 45}
# grading (flow/grade.tcl): the pass band is relative to the staff reference cell's figures in
# reference.txt beside this file (make reference LAB=5); a figure passes at or below factor x
# reference.  The t_DQ sweep behind clk_q and dq_min runs on this lab's stimulus tables
# (tests/cases/5_stffd/char_sweep.txt) and on the falling clock edge (lab(edge)).
set lab(band)      {clk_q_ps 1.10 dq_min_ps 1.10 area_um2 1.15}
# marks per item (timing: half for clk-to-Q, half for the minimum D-Q delay)
set lab(marks)     {DRC 20 LVS 20 function 20 timing 30 area 10}
# datasheet (flow/datasheet.tcl src): the paper's STFF-D column (Fig. 19.5.6, measured, 0.11 um:
# context only; its D input load is 2 x 2.1 min. inv, D and D-bar) and a note on the bench
set lab(paper) {label {paper STFF-D*} what STFF-D setup_ps -54 hold_ps 110 clk_q_ps 120 dq_min_ps 65
    sampling_window_ps 46 min_padding_ps 5 absorbed_skew_ps 33 eq_delay_ps 39 power_fixed_257_uW 17.9
    edp_257_e24Js 37.9 cap_d_inv 2.1 cap_clk_inv 3.1 size 59.52}
set lab(datasheet_note) "Falling-edge cell: every bench drives the mirrored clock (the active edge falls). Lab-5 t_DQ window (tests/cases/5_stffd/char_sweep.txt: active phase 500 ps, offsets -250..300 ps, hold to 400 ps; x1.6 at ss); the kit's dfrbp_1 column is on the same window; quick sweeps (char_cell -quick 1: 4 ps steps at the bend, 2 ps failure and hold resolution). D_b is made inside the cell (the paper's cell takes D and D-bar): its input load is D's alone. Hold: D changed back after the clock, Q kept and t_CQ within 10%; minimum padding = hold - min t_CQ (where positive, the delay a fast path into the cell must have)."
