v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {ox_rsync_1: reset synchroniser from two lab-6 ox_dfrtg_1 flops: RESET_B low clears both stages at once
(Q -> 0, no clock needed); after RESET_B rises, Q rises on the second rising CLK edge.
The first stage's D is tied high by a tie-high of our own (cross-coupled: PMOS gate ta drives th high, NMOS gate th holds ta low).} -200 -300 0 0 0.3 0.3 {}
C {6_sync/ox_dfrtg_1.sym} 0 0 0 0 {name=xf1}
C {lab_pin.sym} -80 -20 0 0 {name=l1 sig_type=std_logic lab=th}
C {lab_pin.sym} -80 20 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 80 -20 0 1 {name=l3 sig_type=std_logic lab=q1}
C {lab_pin.sym} -20 -60 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 60 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 60 0 0 {name=l6 sig_type=std_logic lab=RESET_B}
C {6_sync/ox_dfrtg_1.sym} 300 0 0 0 {name=xf2}
C {lab_pin.sym} 220 -20 0 0 {name=l7 sig_type=std_logic lab=q1}
C {lab_pin.sym} 220 20 0 0 {name=l8 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 380 -20 0 1 {name=l9 sig_type=std_logic lab=Q}
C {lab_pin.sym} 280 -60 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 60 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 60 0 0 {name=l12 sig_type=std_logic lab=RESET_B}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 120 0 0 {name=MN_T
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -380 90 0 0 {name=l_MN_T_0 sig_type=std_logic lab=ta}
C {lab_pin.sym} -420 120 0 0 {name=l_MN_T_1 sig_type=std_logic lab=th}
C {lab_pin.sym} -380 150 0 0 {name=l_MN_T_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -380 120 0 1 {name=l_MN_T_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -40 0 0 {name=MP_T
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -380 -10 0 0 {name=l_MP_T_0 sig_type=std_logic lab=th}
C {lab_pin.sym} -420 -40 0 0 {name=l_MP_T_1 sig_type=std_logic lab=ta}
C {lab_pin.sym} -380 -70 0 0 {name=l_MP_T_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -380 -40 0 1 {name=l_MP_T_3 sig_type=std_logic lab=VDD}
C {ipin.sym} -200 -160 0 0 {name=p2 lab=CLK}
C {ipin.sym} -200 -120 0 0 {name=p6 lab=RESET_B}
C {opin.sym} -120 -200 0 0 {name=p3 lab=Q}
C {iopin.sym} -120 -160 0 0 {name=p4 lab=VDD}
C {iopin.sym} -120 -120 0 0 {name=p5 lab=VSS}
