# Lab 2: semi-dynamic flip-flop with conditional shutoff and keepers (data only).
set lab(name)      "Semi-dynamic flip-flop (Klass) with conditional shutoff and keeper"
set lab(cells)     {ox_sdff_1}
set lab(pins)      {D input CLK input Q output VDD inout VSS inout}
set lab(function)  "Q <= D on rising CLK"
set lab(kit_peer)  sg13g2_dfrbp_1
# width target in CoreSites (the kit's sg13g2_dfrbp_1 is 29)
set lab(target_sites) {ox_sdff_1 26}
# The lecture's experiment (flow/bench_window.tcl): the delayed clock ckd (normally made by two
# inverters from CLK, the second gated by ckb) is driven by an ideal copy of CLK delayed by each
# step (ps); with D=1 the dynamic node x must fall below 10% VDD before CLK falls.
set lab(window) {delayed ckd driver ckb node x steps {100 90 80 70 60 50 40 30 20 10}}
# Margin of the reference (C extraction, fixture CLK slew; bench_window.tcl -mode delay / -steps):
#   corner  own CK-to-CKD delay  window fails at   margin
#   tt      125.6 ps             <= 47 ps          78 ps (x 2.6)
#   ss      202.3 ps             <= 69 ps (x partly discharged from 60 ps, 0.11..0.45 VDD)  132 ps (x 2.9)
#   ff       79.2 ps             <= 29 ps          49 ps (x 2.7)
# (R+C: own delay 143.5 / 233.6 / 90.7 ps.)  A longer delay would widen the hold time (the fall
# hold is about this delay) and the padding, so the two-inverter delay is kept.
# Keeper check: CLK held high (evaluate) for hold_us at ss, D high at the edge and low from
# release_ps after it (past the hold time), so
# the low x is held by the keeper alone: x must stay below limit x VDD.
set lab(hold)   {hold_us 20 capture 1 limit 0.1 release_ps 1000}
# grading (flow/grade.tcl): the pass band is relative to the staff reference cell's figures in
# reference.txt beside this file (make reference LAB=2); a figure passes at or below factor x reference
set lab(band)      {clk_q_ps 1.10 dq_min_ps 1.10 area_um2 1.15}
# marks per item (timing: half for clk-to-Q, half for the minimum D-Q delay)
set lab(marks)     {DRC 20 LVS 20 function 20 timing 30 area 10}
# datasheet (flow/datasheet.tcl): our other flops whose t_DQ sweep (R+C, tt) is drawn beside this
# one and the kit's, and the paper's SDFF column (Nedovic et al., ISSCC 2002 19.5, measured in
# 0.11 um: context only, never a pass band)
set lab(peers)     {ox_dfftg_1}
# extra lines under the datasheet's figures
set lab(notes)     {{Evaluation window: the cell's own CK-to-CKD delay (two inverters) is 126 / 202 / 79 ps at tt / ss / ff (C extraction); with an ideal CKD the dynamic node x fails to fall at CK-to-CKD <= 47 / 69 / 29 ps (flow/bench_window.tcl): margin 78 / 132 / 49 ps. The fall hold time is of the order of this delay.}}
set lab(paper)     {label {paper SDFF*} what SDFF note {Nedovic et al., ISSCC 2002 19.5, Klass's SDFF in 0.11 um CMOS, measured} setup_ps -30 hold_ps 82 clk_q_ps 105 dq_min_ps 99 sampling_window_ps 42 min_padding_ps 14 absorbed_skew_ps 30 eq_delay_ps 75 power_fixed_257_uW 20.2 edp_257_e24Js 62.4 cap_d_inv 3.7 cap_clk_inv 8.4 size 57.6}
