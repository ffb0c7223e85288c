v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {ox_sync3_2: three-flop synchroniser from three lab-1 ox_dfftg_2 flops, nothing between them.} -200 -260 0 0 0.3 0.3 {}
C {1_dfftg/ox_dfftg_2.sym} 0 0 0 0 {name=xf1}
C {lab_pin.sym} -80 -20 0 0 {name=l1 sig_type=std_logic lab=D}
C {lab_pin.sym} -80 20 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 80 -20 0 1 {name=l3 sig_type=std_logic lab=q1}
C {lab_pin.sym} -20 -60 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 60 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {1_dfftg/ox_dfftg_2.sym} 300 0 0 0 {name=xf2}
C {lab_pin.sym} 220 -20 0 0 {name=l6 sig_type=std_logic lab=q1}
C {lab_pin.sym} 220 20 0 0 {name=l7 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 380 -20 0 1 {name=l8 sig_type=std_logic lab=q2}
C {lab_pin.sym} 280 -60 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 60 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {1_dfftg/ox_dfftg_2.sym} 600 0 0 0 {name=xf3}
C {lab_pin.sym} 520 -20 0 0 {name=l11 sig_type=std_logic lab=q2}
C {lab_pin.sym} 520 20 0 0 {name=l12 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 680 -20 0 1 {name=l13 sig_type=std_logic lab=Q}
C {lab_pin.sym} 580 -60 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 60 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=D}
C {ipin.sym} -200 -160 0 0 {name=p2 lab=CLK}
C {opin.sym} -120 -200 0 0 {name=p3 lab=Q}
C {iopin.sym} -120 -160 0 0 {name=p4 lab=VDD}
C {iopin.sym} -120 -120 0 0 {name=p5 lab=VSS}
