# Lab 3: improved sense-amplifier-based flip-flop (im-SAFF: Nikolic, Oklobdzija, Stojanovic, Jia,
# Chiu, Leung, JSSC 35(6) 2000; Nikolic, Oklobdzija, ESSCIRC 1999) (data only: read by flow/ and tests/).
set lab(name)      "Improved sense-amplifier-based flip-flop (im-SAFF)"
set lab(cells)     {ox_saff_1}
set lab(pins)      {D input CLK input Q output Q_N output VDD inout VSS inout}
set lab(function)  "Q <= D on rising CLK; Q_N = !Q"
set lab(latency)   {ox_saff_1 1}
set lab(kit_peer)  sg13g2_dfrbp_1
# layout width target in CoreSites (0.48 um): the kit's sg13g2_dfrbp_1 is 29, the lab-1 flop 21
set lab(target_sites) {ox_saff_1 39}
# grading (flow/grade.tcl): the pass band is relative to the staff reference cell's figures in
# reference.txt beside this file (make reference LAB=3); a figure passes at or below factor x reference
set lab(band)      {clk_q_ps 1.10 dq_min_ps 1.10 area_um2 1.15}
# marks per item (timing: half for clk-to-Q, half for the minimum D-Q delay)
set lab(marks)     {DRC 20 LVS 20 function 20 timing 30 area 10}
# datasheet (flow/datasheet.tcl): our other flops whose t_DQ sweep (R+C, tt) is drawn beside this
# one and the kit's
set lab(peers)     {ox_dfftg_1 ox_sdff_1}
# The paper's column: the im-SAFF as measured in Nedovic et al., ISSCC 2002 19.5, Fig. 19.5.6
# (/work/shared/seeds/000_*: the same table lab 2's SDFF column comes from).  The SAFF papers
# themselves (Nikolic et al., JSSC 2000; ESSCIRC 1999) are not in the seeds.  Context only, never
# a pass band.  Input load D "2 x 2": the im-SAFF of the paper has differential inputs (D and D_b,
# 2 min. inv each); ours is single-ended with a local D inverter.
set lab(paper)     {label {paper im-SAFF*} what im-SAFF note {Nedovic et al., ISSCC 2002 19.5 (Fig. 19.5.6), the im-SAFF of Nikolic et al. in 0.11 um CMOS, measured; the SAFF papers themselves are not in our sources} setup_ps -37 hold_ps 80 clk_q_ps 105 dq_min_ps 87 sampling_window_ps 41 min_padding_ps -11 absorbed_skew_ps 20 eq_delay_ps 71 power_fixed_257_uW 15.8 edp_257_e24Js 44.8 cap_d_inv {2 x 2} cap_clk_inv 3.4 size 53.76}
set lab(datasheet_note) "t_DQ window: tests/cases/3_saff/char_sweep.txt (lab 1's, hold sweep to 400 ps, x1.6 at ss), kit column on it too; ox_dfftg_1, ox_sdff_1 on their own labs' windows."
set lab(notes)     {{Rising-data hold: stage one resolves slowly (S_b still near 0.3 V 185 ps after CLK, tt R+C); once D falls again a captured 1 is held only via the always-on MN_SH (0.30 um), so D changing back before S_b settles pushes the rising Q out.}}
