v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {ox_saff_1: improved sense-amplifier-based flip-flop (Nikolic, Oklobdzija et al., JSSC 2000; ESSCIRC 1999), rising edge, 28 devices.
Nets are joined by labels at the device terminals (no wires).  L=0.13u throughout.
Stage one (StrongARM sense amplifier): S_b and R_b precharged high by MP_PS/MP_PR while CLK is low;
cross-coupled pair MP_XS/MN_XS (gate R_b) and MP_XR/MN_XR (gate S_b); input pair MN_DS (D, node ns)
and MN_DR (D_b = NOT D from the local inverter MN_DI/MP_DI, node nr) over the clock foot MN_CK (node nt);
MN_SH (gate VDD, always on) shorts ns and nr: a change of D while CLK is high cannot float the low side (static operation).
Stage two (Nikolic symmetric latch): S = NOT S_b (MN_IS/MP_IS), R = NOT R_b (MN_IR/MP_IR);
Q pulled up by MP_QU (S_b) and down by MN_QD (R); Q_N pulled up by MP_NU (R_b) and down by MN_ND (S);
keepers: Q_N -> Q through MP_QK2 over MP_QK1 (gate R: off while Q is reset) and MN_QK2 over MN_QK1 (gate S_b: off while Q is set),
Q -> Q_N through MP_NK2 over MP_NK1 (gate S) and MN_NK2 over MN_NK1 (gate R_b).} 0 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN_DI
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l_MN_DI_0 sig_type=std_logic lab=D_b}
C {lab_pin.sym} -20 0 0 0 {name=l_MN_DI_1 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 30 0 0 {name=l_MN_DI_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l_MN_DI_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP_DI
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 30 0 0 {name=l_MP_DI_0 sig_type=std_logic lab=D_b}
C {lab_pin.sym} 180 0 0 0 {name=l_MP_DI_1 sig_type=std_logic lab=D}
C {lab_pin.sym} 220 -30 0 0 {name=l_MP_DI_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 0 0 1 {name=l_MP_DI_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP_PS
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 30 0 0 {name=l_MP_PS_0 sig_type=std_logic lab=S_b}
C {lab_pin.sym} 380 0 0 0 {name=l_MP_PS_1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 420 -30 0 0 {name=l_MP_PS_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 0 0 1 {name=l_MP_PS_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP_PR
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 30 0 0 {name=l_MP_PR_0 sig_type=std_logic lab=R_b}
C {lab_pin.sym} 580 0 0 0 {name=l_MP_PR_1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 620 -30 0 0 {name=l_MP_PR_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 0 0 1 {name=l_MP_PR_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP_XS
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 30 0 0 {name=l_MP_XS_0 sig_type=std_logic lab=S_b}
C {lab_pin.sym} 780 0 0 0 {name=l_MP_XS_1 sig_type=std_logic lab=R_b}
C {lab_pin.sym} 820 -30 0 0 {name=l_MP_XS_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 0 0 1 {name=l_MP_XS_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MP_XR
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 30 0 0 {name=l_MP_XR_0 sig_type=std_logic lab=R_b}
C {lab_pin.sym} 980 0 0 0 {name=l_MP_XR_1 sig_type=std_logic lab=S_b}
C {lab_pin.sym} 1020 -30 0 0 {name=l_MP_XR_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 0 0 1 {name=l_MP_XR_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN_XS
l=0.13u
w=0.96u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 0 {name=l_MN_XS_0 sig_type=std_logic lab=S_b}
C {lab_pin.sym} 1180 0 0 0 {name=l_MN_XS_1 sig_type=std_logic lab=R_b}
C {lab_pin.sym} 1220 30 0 0 {name=l_MN_XS_2 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1220 0 0 1 {name=l_MN_XS_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MN_XR
l=0.13u
w=0.96u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -30 0 0 {name=l_MN_XR_0 sig_type=std_logic lab=R_b}
C {lab_pin.sym} 1380 0 0 0 {name=l_MN_XR_1 sig_type=std_logic lab=S_b}
C {lab_pin.sym} 1420 30 0 0 {name=l_MN_XR_2 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1420 0 0 1 {name=l_MN_XR_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MN_DS
l=0.13u
w=0.96u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -30 0 0 {name=l_MN_DS_0 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1580 0 0 0 {name=l_MN_DS_1 sig_type=std_logic lab=D}
C {lab_pin.sym} 1620 30 0 0 {name=l_MN_DS_2 sig_type=std_logic lab=nt}
C {lab_pin.sym} 1620 0 0 1 {name=l_MN_DS_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MN_DR
l=0.13u
w=0.96u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 -30 0 0 {name=l_MN_DR_0 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1780 0 0 0 {name=l_MN_DR_1 sig_type=std_logic lab=D_b}
C {lab_pin.sym} 1820 30 0 0 {name=l_MN_DR_2 sig_type=std_logic lab=nt}
C {lab_pin.sym} 1820 0 0 1 {name=l_MN_DR_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN_SH
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 270 0 0 {name=l_MN_SH_0 sig_type=std_logic lab=ns}
C {lab_pin.sym} -20 300 0 0 {name=l_MN_SH_1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 330 0 0 {name=l_MN_SH_2 sig_type=std_logic lab=nr}
C {lab_pin.sym} 20 300 0 1 {name=l_MN_SH_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MN_CK
l=0.13u
w=1.92u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 270 0 0 {name=l_MN_CK_0 sig_type=std_logic lab=nt}
C {lab_pin.sym} 180 300 0 0 {name=l_MN_CK_1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 220 330 0 0 {name=l_MN_CK_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 300 0 1 {name=l_MN_CK_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MN_IS
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 270 0 0 {name=l_MN_IS_0 sig_type=std_logic lab=S}
C {lab_pin.sym} 380 300 0 0 {name=l_MN_IS_1 sig_type=std_logic lab=S_b}
C {lab_pin.sym} 420 330 0 0 {name=l_MN_IS_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 300 0 1 {name=l_MN_IS_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MP_IS
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 330 0 0 {name=l_MP_IS_0 sig_type=std_logic lab=S}
C {lab_pin.sym} 580 300 0 0 {name=l_MP_IS_1 sig_type=std_logic lab=S_b}
C {lab_pin.sym} 620 270 0 0 {name=l_MP_IS_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 300 0 1 {name=l_MP_IS_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MN_IR
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 270 0 0 {name=l_MN_IR_0 sig_type=std_logic lab=R}
C {lab_pin.sym} 780 300 0 0 {name=l_MN_IR_1 sig_type=std_logic lab=R_b}
C {lab_pin.sym} 820 330 0 0 {name=l_MN_IR_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 300 0 1 {name=l_MN_IR_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=MP_IR
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 330 0 0 {name=l_MP_IR_0 sig_type=std_logic lab=R}
C {lab_pin.sym} 980 300 0 0 {name=l_MP_IR_1 sig_type=std_logic lab=R_b}
C {lab_pin.sym} 1020 270 0 0 {name=l_MP_IR_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 300 0 1 {name=l_MP_IR_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MP_QU
l=0.13u
w=2.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 330 0 0 {name=l_MP_QU_0 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1180 300 0 0 {name=l_MP_QU_1 sig_type=std_logic lab=S_b}
C {lab_pin.sym} 1220 270 0 0 {name=l_MP_QU_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 300 0 1 {name=l_MP_QU_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=MN_QD
l=0.13u
w=1.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 270 0 0 {name=l_MN_QD_0 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1380 300 0 0 {name=l_MN_QD_1 sig_type=std_logic lab=R}
C {lab_pin.sym} 1420 330 0 0 {name=l_MN_QD_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 300 0 1 {name=l_MN_QD_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=MP_QK1
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 330 0 0 {name=l_MP_QK1_0 sig_type=std_logic lab=kqp}
C {lab_pin.sym} 1580 300 0 0 {name=l_MP_QK1_1 sig_type=std_logic lab=R}
C {lab_pin.sym} 1620 270 0 0 {name=l_MP_QK1_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 300 0 1 {name=l_MP_QK1_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 300 0 0 {name=MP_QK2
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 330 0 0 {name=l_MP_QK2_0 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1780 300 0 0 {name=l_MP_QK2_1 sig_type=std_logic lab=Q_N}
C {lab_pin.sym} 1820 270 0 0 {name=l_MP_QK2_2 sig_type=std_logic lab=kqp}
C {lab_pin.sym} 1820 300 0 1 {name=l_MP_QK2_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN_QK2
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 570 0 0 {name=l_MN_QK2_0 sig_type=std_logic lab=Q}
C {lab_pin.sym} -20 600 0 0 {name=l_MN_QK2_1 sig_type=std_logic lab=Q_N}
C {lab_pin.sym} 20 630 0 0 {name=l_MN_QK2_2 sig_type=std_logic lab=kqn}
C {lab_pin.sym} 20 600 0 1 {name=l_MN_QK2_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MN_QK1
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 570 0 0 {name=l_MN_QK1_0 sig_type=std_logic lab=kqn}
C {lab_pin.sym} 180 600 0 0 {name=l_MN_QK1_1 sig_type=std_logic lab=S_b}
C {lab_pin.sym} 220 630 0 0 {name=l_MN_QK1_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 600 0 1 {name=l_MN_QK1_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MP_NU
l=0.13u
w=2.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 630 0 0 {name=l_MP_NU_0 sig_type=std_logic lab=Q_N}
C {lab_pin.sym} 380 600 0 0 {name=l_MP_NU_1 sig_type=std_logic lab=R_b}
C {lab_pin.sym} 420 570 0 0 {name=l_MP_NU_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 600 0 1 {name=l_MP_NU_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MN_ND
l=0.13u
w=1.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 570 0 0 {name=l_MN_ND_0 sig_type=std_logic lab=Q_N}
C {lab_pin.sym} 580 600 0 0 {name=l_MN_ND_1 sig_type=std_logic lab=S}
C {lab_pin.sym} 620 630 0 0 {name=l_MN_ND_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 600 0 1 {name=l_MN_ND_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MP_NK1
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 630 0 0 {name=l_MP_NK1_0 sig_type=std_logic lab=knp}
C {lab_pin.sym} 780 600 0 0 {name=l_MP_NK1_1 sig_type=std_logic lab=S}
C {lab_pin.sym} 820 570 0 0 {name=l_MP_NK1_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 600 0 1 {name=l_MP_NK1_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MP_NK2
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 630 0 0 {name=l_MP_NK2_0 sig_type=std_logic lab=Q_N}
C {lab_pin.sym} 980 600 0 0 {name=l_MP_NK2_1 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1020 570 0 0 {name=l_MP_NK2_2 sig_type=std_logic lab=knp}
C {lab_pin.sym} 1020 600 0 1 {name=l_MP_NK2_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MN_NK2
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 570 0 0 {name=l_MN_NK2_0 sig_type=std_logic lab=Q_N}
C {lab_pin.sym} 1180 600 0 0 {name=l_MN_NK2_1 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1220 630 0 0 {name=l_MN_NK2_2 sig_type=std_logic lab=knn}
C {lab_pin.sym} 1220 600 0 1 {name=l_MN_NK2_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=MN_NK1
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 570 0 0 {name=l_MN_NK1_0 sig_type=std_logic lab=knn}
C {lab_pin.sym} 1380 600 0 0 {name=l_MN_NK1_1 sig_type=std_logic lab=R_b}
C {lab_pin.sym} 1420 630 0 0 {name=l_MN_NK1_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 600 0 1 {name=l_MN_NK1_3 sig_type=std_logic lab=VSS}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=D}
C {ipin.sym} -200 -160 0 0 {name=p2 lab=CLK}
C {opin.sym} -120 -200 0 0 {name=p3 lab=Q}
C {opin.sym} -120 -160 0 0 {name=p4 lab=Q_N}
C {iopin.sym} -120 -120 0 0 {name=p5 lab=VDD}
C {iopin.sym} -120 -80 0 0 {name=p6 lab=VSS}
