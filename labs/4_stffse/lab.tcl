# Lab 4: single-ended skew-tolerant flip-flop (STFF-SE, Nedovic, Oklobdzija, Walker, ISSCC 2002,
# 19.5) (data only: read by flow/ and tests/).
set lab(name)      "Single-ended skew-tolerant flip-flop (STFF-SE)"
set lab(cells)     {ox_stffse_1 ox_stffse_2}
set lab(pins)      {D input CLK input Q output Q_N output VDD inout VSS inout}
set lab(function)  "Q <= D on falling CLK; Q_N = !Q"
# the paper's cell evaluates on the falling clock edge; the pin keeps the kit's name CLK and every
# view models it as falling-edge (the function bench captures on falling edges)
set lab(edge)      {ox_stffse_1 fall ox_stffse_2 fall}
set lab(latency)   {ox_stffse_1 1 ox_stffse_2 1}
set lab(kit_peer)  sg13g2_dfrbp_1
# layout width targets in CoreSites (0.48 um): the kit's sg13g2_dfrbp_1 is 29, the lab-1 flop 21
set lab(target_sites) {ox_stffse_1 45 ox_stffse_2 49}
# grading (flow/grade.tcl): the pass band is relative to the staff reference cell's figures in
# reference.txt beside this file (make reference LAB=4); a figure passes at or below factor x
# reference.  The t_DQ sweep behind clk_q and dq_min runs on this lab's stimulus tables
# (tests/cases/4_stffse/char_sweep.txt) and on the falling clock edge (lab(edge)).
set lab(band)      {clk_q_ps 1.10 dq_min_ps 1.10 area_um2 1.15}
# marks per item (timing: half for clk-to-Q, half for the minimum D-Q delay)
set lab(marks)     {DRC 20 LVS 20 function 20 timing 30 area 10}
# datasheet (flow/datasheet.tcl src): the paper's STFF-SE column (Fig. 19.5.6, measured, 0.11 um:
# context only) and a note on the bench
set lab(paper) {label {paper STFF-SE*} what STFF-SE setup_ps -70 hold_ps 120 clk_q_ps 125 dq_min_ps 73
    sampling_window_ps 40 min_padding_ps 17 absorbed_skew_ps 54 eq_delay_ps 30 power_fixed_257_uW 17.3
    edp_257_e24Js 42.1 cap_d_inv 2.3 cap_clk_inv 4.7 size 53.76}
set lab(datasheet_note) "Falling-edge cell: every bench drives the mirrored clock (the active edge falls). Lab-4 t_DQ window (tests/cases/4_stffse/char_sweep.txt: active phase 800 ps, offsets -400..400 ps, hold to 600 ps; x1.6 at ss); the kit's dfrbp_1 column is on the same window; quick sweeps (char_cell -quick 1: 4 ps steps at the bend, 2 ps failure and hold resolution). Hold: D changed back after the clock, Q kept and t_CQ within 10%; minimum padding = hold - min t_CQ (where positive, the delay a fast path into the cell must have)."
