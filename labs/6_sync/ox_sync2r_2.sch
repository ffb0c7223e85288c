v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {ox_sync2r_2: two-flop synchroniser with active-low asynchronous reset RESET_B clearing both stages
(Q -> 0), from two lab-6 ox_dfrtg_2 flops, nothing between them.} -200 -300 0 0 0.3 0.3 {}
C {6_sync/ox_dfrtg_2.sym} 0 0 0 0 {name=xf1}
C {lab_pin.sym} -80 -20 0 0 {name=l1 sig_type=std_logic lab=D}
C {lab_pin.sym} -80 20 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 80 -20 0 1 {name=l3 sig_type=std_logic lab=q1}
C {lab_pin.sym} -20 -60 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 60 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 60 0 0 {name=l6 sig_type=std_logic lab=RESET_B}
C {6_sync/ox_dfrtg_2.sym} 300 0 0 0 {name=xf2}
C {lab_pin.sym} 220 -20 0 0 {name=l7 sig_type=std_logic lab=q1}
C {lab_pin.sym} 220 20 0 0 {name=l8 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 380 -20 0 1 {name=l9 sig_type=std_logic lab=Q}
C {lab_pin.sym} 280 -60 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 60 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 60 0 0 {name=l12 sig_type=std_logic lab=RESET_B}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=D}
C {ipin.sym} -200 -160 0 0 {name=p2 lab=CLK}
C {ipin.sym} -200 -120 0 0 {name=p6 lab=RESET_B}
C {opin.sym} -120 -200 0 0 {name=p3 lab=Q}
C {iopin.sym} -120 -160 0 0 {name=p4 lab=VDD}
C {iopin.sym} -120 -120 0 0 {name=p5 lab=VSS}
