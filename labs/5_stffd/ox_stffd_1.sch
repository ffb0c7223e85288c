v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {ox_stffd_1: differential skew-tolerant flip-flop (STFF-D, Nedovic, Oklobdzija, Walker, ISSCC 2002, 19.5), falling edge, 36 devices.
Nets are joined by labels at the device terminals (no wires).  L=0.13u throughout.
D_b = NOT D (local inverter MN_DI/MP_DI: the paper's D-bar input made inside the cell).
Stage one: C_S = NOR(CLK, R) (MN_CS1/MN_CS2, MP_CS1 over MP_CS2, node csp), C_R = NOR(CLK, S) (node crp):
both rise when CLK falls; the first side to fire pulls the other side's C low (its evaluation is disabled).
S_b precharged by MP_PS (gate C_S), evaluated by MN_ES (D) over the foot MN_FS (C_S, node fs); keeper MN_KS (S) over
MN_FKS (C_S, node ks) holds a low S_b while C_S is high; S = NOT S_b (MN_IS/MP_IS).  R_b the same with D_b, C_R, R (nodes fr, kr).
Stage two (set-reset latch): Q pulled up by MP_QU (S_b) and down by MN_QD (R); Q_N up by MP_NU (R_b), down by MN_ND (S);
keepers Q_N -> Q through MP_QK1 (R) over MP_QK2 (Q_N) and MN_QK2 (Q_N) over MN_QK1 (S_b), nodes qp/qn;
Q -> Q_N through MP_NK1 (S) over MP_NK2 (Q) and MN_NK2 (Q) over MN_NK1 (R_b), nodes np/nn: each keeper is off while its output is driven.} 0 -460 0 0 0.3 0.3 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN_CS1
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 0 {name=l_MN_CS1_0 sig_type=std_logic lab=C_S}
C {lab_pin.sym} 380 0 0 0 {name=l_MN_CS1_1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 420 30 0 0 {name=l_MN_CS1_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l_MN_CS1_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN_CS2
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 0 {name=l_MN_CS2_0 sig_type=std_logic lab=C_S}
C {lab_pin.sym} 580 0 0 0 {name=l_MN_CS2_1 sig_type=std_logic lab=R}
C {lab_pin.sym} 620 30 0 0 {name=l_MN_CS2_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l_MN_CS2_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP_CS1
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 30 0 0 {name=l_MP_CS1_0 sig_type=std_logic lab=csp}
C {lab_pin.sym} 780 0 0 0 {name=l_MP_CS1_1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 820 -30 0 0 {name=l_MP_CS1_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 0 0 1 {name=l_MP_CS1_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MP_CS2
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 30 0 0 {name=l_MP_CS2_0 sig_type=std_logic lab=C_S}
C {lab_pin.sym} 980 0 0 0 {name=l_MP_CS2_1 sig_type=std_logic lab=R}
C {lab_pin.sym} 1020 -30 0 0 {name=l_MP_CS2_2 sig_type=std_logic lab=csp}
C {lab_pin.sym} 1020 0 0 1 {name=l_MP_CS2_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN_CR1
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 0 {name=l_MN_CR1_0 sig_type=std_logic lab=C_R}
C {lab_pin.sym} 1180 0 0 0 {name=l_MN_CR1_1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1220 30 0 0 {name=l_MN_CR1_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l_MN_CR1_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MN_CR2
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -30 0 0 {name=l_MN_CR2_0 sig_type=std_logic lab=C_R}
C {lab_pin.sym} 1380 0 0 0 {name=l_MN_CR2_1 sig_type=std_logic lab=S}
C {lab_pin.sym} 1420 30 0 0 {name=l_MN_CR2_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 0 0 1 {name=l_MN_CR2_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP_CR1
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 30 0 0 {name=l_MP_CR1_0 sig_type=std_logic lab=crp}
C {lab_pin.sym} 1580 0 0 0 {name=l_MP_CR1_1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1620 -30 0 0 {name=l_MP_CR1_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 0 0 1 {name=l_MP_CR1_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MP_CR2
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 30 0 0 {name=l_MP_CR2_0 sig_type=std_logic lab=C_R}
C {lab_pin.sym} 1780 0 0 0 {name=l_MP_CR2_1 sig_type=std_logic lab=S}
C {lab_pin.sym} 1820 -30 0 0 {name=l_MP_CR2_2 sig_type=std_logic lab=crp}
C {lab_pin.sym} 1820 0 0 1 {name=l_MP_CR2_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MP_PS
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 30 0 0 {name=l_MP_PS_0 sig_type=std_logic lab=S_b}
C {lab_pin.sym} 1980 0 0 0 {name=l_MP_PS_1 sig_type=std_logic lab=C_S}
C {lab_pin.sym} 2020 -30 0 0 {name=l_MP_PS_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 0 0 1 {name=l_MP_PS_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=MN_ES
l=0.13u
w=0.96u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2220 -30 0 0 {name=l_MN_ES_0 sig_type=std_logic lab=S_b}
C {lab_pin.sym} 2180 0 0 0 {name=l_MN_ES_1 sig_type=std_logic lab=D}
C {lab_pin.sym} 2220 30 0 0 {name=l_MN_ES_2 sig_type=std_logic lab=fs}
C {lab_pin.sym} 2220 0 0 1 {name=l_MN_ES_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN_KS
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 270 0 0 {name=l_MN_KS_0 sig_type=std_logic lab=S_b}
C {lab_pin.sym} -20 300 0 0 {name=l_MN_KS_1 sig_type=std_logic lab=S}
C {lab_pin.sym} 20 330 0 0 {name=l_MN_KS_2 sig_type=std_logic lab=ks}
C {lab_pin.sym} 20 300 0 1 {name=l_MN_KS_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MN_FKS
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 270 0 0 {name=l_MN_FKS_0 sig_type=std_logic lab=ks}
C {lab_pin.sym} 180 300 0 0 {name=l_MN_FKS_1 sig_type=std_logic lab=C_S}
C {lab_pin.sym} 220 330 0 0 {name=l_MN_FKS_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 300 0 1 {name=l_MN_FKS_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MN_FS
l=0.13u
w=0.96u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 270 0 0 {name=l_MN_FS_0 sig_type=std_logic lab=fs}
C {lab_pin.sym} 380 300 0 0 {name=l_MN_FS_1 sig_type=std_logic lab=C_S}
C {lab_pin.sym} 420 330 0 0 {name=l_MN_FS_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 300 0 1 {name=l_MN_FS_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MN_IS
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 270 0 0 {name=l_MN_IS_0 sig_type=std_logic lab=S}
C {lab_pin.sym} 580 300 0 0 {name=l_MN_IS_1 sig_type=std_logic lab=S_b}
C {lab_pin.sym} 620 330 0 0 {name=l_MN_IS_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 300 0 1 {name=l_MN_IS_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MP_IS
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 330 0 0 {name=l_MP_IS_0 sig_type=std_logic lab=S}
C {lab_pin.sym} 780 300 0 0 {name=l_MP_IS_1 sig_type=std_logic lab=S_b}
C {lab_pin.sym} 820 270 0 0 {name=l_MP_IS_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 300 0 1 {name=l_MP_IS_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=MP_PR
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 330 0 0 {name=l_MP_PR_0 sig_type=std_logic lab=R_b}
C {lab_pin.sym} 980 300 0 0 {name=l_MP_PR_1 sig_type=std_logic lab=C_R}
C {lab_pin.sym} 1020 270 0 0 {name=l_MP_PR_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 300 0 1 {name=l_MP_PR_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MN_ER
l=0.13u
w=0.96u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 270 0 0 {name=l_MN_ER_0 sig_type=std_logic lab=R_b}
C {lab_pin.sym} 1180 300 0 0 {name=l_MN_ER_1 sig_type=std_logic lab=D_b}
C {lab_pin.sym} 1220 330 0 0 {name=l_MN_ER_2 sig_type=std_logic lab=fr}
C {lab_pin.sym} 1220 300 0 1 {name=l_MN_ER_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=MN_KR
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 270 0 0 {name=l_MN_KR_0 sig_type=std_logic lab=R_b}
C {lab_pin.sym} 1380 300 0 0 {name=l_MN_KR_1 sig_type=std_logic lab=R}
C {lab_pin.sym} 1420 330 0 0 {name=l_MN_KR_2 sig_type=std_logic lab=kr}
C {lab_pin.sym} 1420 300 0 1 {name=l_MN_KR_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MN_FKR
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 270 0 0 {name=l_MN_FKR_0 sig_type=std_logic lab=kr}
C {lab_pin.sym} 1580 300 0 0 {name=l_MN_FKR_1 sig_type=std_logic lab=C_R}
C {lab_pin.sym} 1620 330 0 0 {name=l_MN_FKR_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 300 0 1 {name=l_MN_FKR_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=MN_FR
l=0.13u
w=0.96u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 270 0 0 {name=l_MN_FR_0 sig_type=std_logic lab=fr}
C {lab_pin.sym} 1780 300 0 0 {name=l_MN_FR_1 sig_type=std_logic lab=C_R}
C {lab_pin.sym} 1820 330 0 0 {name=l_MN_FR_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 300 0 1 {name=l_MN_FR_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MN_IR
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 270 0 0 {name=l_MN_IR_0 sig_type=std_logic lab=R}
C {lab_pin.sym} 1980 300 0 0 {name=l_MN_IR_1 sig_type=std_logic lab=R_b}
C {lab_pin.sym} 2020 330 0 0 {name=l_MN_IR_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 300 0 1 {name=l_MN_IR_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 300 0 0 {name=MP_IR
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2220 330 0 0 {name=l_MP_IR_0 sig_type=std_logic lab=R}
C {lab_pin.sym} 2180 300 0 0 {name=l_MP_IR_1 sig_type=std_logic lab=R_b}
C {lab_pin.sym} 2220 270 0 0 {name=l_MP_IR_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 300 0 1 {name=l_MP_IR_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP_QU
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 630 0 0 {name=l_MP_QU_0 sig_type=std_logic lab=Q}
C {lab_pin.sym} -20 600 0 0 {name=l_MP_QU_1 sig_type=std_logic lab=S_b}
C {lab_pin.sym} 20 570 0 0 {name=l_MP_QU_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 600 0 1 {name=l_MP_QU_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MN_QD
l=0.13u
w=0.96u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 570 0 0 {name=l_MN_QD_0 sig_type=std_logic lab=Q}
C {lab_pin.sym} 180 600 0 0 {name=l_MN_QD_1 sig_type=std_logic lab=R}
C {lab_pin.sym} 220 630 0 0 {name=l_MN_QD_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 600 0 1 {name=l_MN_QD_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MP_NU
l=0.13u
w=1.2u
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
w=0.96u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 570 0 0 {name=l_MN_ND_0 sig_type=std_logic lab=Q_N}
C {lab_pin.sym} 580 600 0 0 {name=l_MN_ND_1 sig_type=std_logic lab=S}
C {lab_pin.sym} 620 630 0 0 {name=l_MN_ND_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 600 0 1 {name=l_MN_ND_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MP_QK1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 630 0 0 {name=l_MP_QK1_0 sig_type=std_logic lab=qp}
C {lab_pin.sym} 780 600 0 0 {name=l_MP_QK1_1 sig_type=std_logic lab=R}
C {lab_pin.sym} 820 570 0 0 {name=l_MP_QK1_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 600 0 1 {name=l_MP_QK1_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MP_QK2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 630 0 0 {name=l_MP_QK2_0 sig_type=std_logic lab=Q}
C {lab_pin.sym} 980 600 0 0 {name=l_MP_QK2_1 sig_type=std_logic lab=Q_N}
C {lab_pin.sym} 1020 570 0 0 {name=l_MP_QK2_2 sig_type=std_logic lab=qp}
C {lab_pin.sym} 1020 600 0 1 {name=l_MP_QK2_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MN_QK2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 570 0 0 {name=l_MN_QK2_0 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1180 600 0 0 {name=l_MN_QK2_1 sig_type=std_logic lab=Q_N}
C {lab_pin.sym} 1220 630 0 0 {name=l_MN_QK2_2 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1220 600 0 1 {name=l_MN_QK2_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=MN_QK1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 570 0 0 {name=l_MN_QK1_0 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1380 600 0 0 {name=l_MN_QK1_1 sig_type=std_logic lab=S_b}
C {lab_pin.sym} 1420 630 0 0 {name=l_MN_QK1_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 600 0 1 {name=l_MN_QK1_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MP_NK1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 630 0 0 {name=l_MP_NK1_0 sig_type=std_logic lab=np}
C {lab_pin.sym} 1580 600 0 0 {name=l_MP_NK1_1 sig_type=std_logic lab=S}
C {lab_pin.sym} 1620 570 0 0 {name=l_MP_NK1_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 600 0 1 {name=l_MP_NK1_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=MP_NK2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 630 0 0 {name=l_MP_NK2_0 sig_type=std_logic lab=Q_N}
C {lab_pin.sym} 1780 600 0 0 {name=l_MP_NK2_1 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1820 570 0 0 {name=l_MP_NK2_2 sig_type=std_logic lab=np}
C {lab_pin.sym} 1820 600 0 1 {name=l_MP_NK2_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MN_NK2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 570 0 0 {name=l_MN_NK2_0 sig_type=std_logic lab=Q_N}
C {lab_pin.sym} 1980 600 0 0 {name=l_MN_NK2_1 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2020 630 0 0 {name=l_MN_NK2_2 sig_type=std_logic lab=nn}
C {lab_pin.sym} 2020 600 0 1 {name=l_MN_NK2_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 600 0 0 {name=MN_NK1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2220 570 0 0 {name=l_MN_NK1_0 sig_type=std_logic lab=nn}
C {lab_pin.sym} 2180 600 0 0 {name=l_MN_NK1_1 sig_type=std_logic lab=R_b}
C {lab_pin.sym} 2220 630 0 0 {name=l_MN_NK1_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 600 0 1 {name=l_MN_NK1_3 sig_type=std_logic lab=VSS}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=D}
C {ipin.sym} -200 -160 0 0 {name=p2 lab=CLK}
C {opin.sym} -120 -200 0 0 {name=p3 lab=Q}
C {opin.sym} -120 -160 0 0 {name=p4 lab=Q_N}
C {iopin.sym} -120 -120 0 0 {name=p5 lab=VDD}
C {iopin.sym} -120 -80 0 0 {name=p6 lab=VSS}
