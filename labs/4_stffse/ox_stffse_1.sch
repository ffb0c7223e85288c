v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {ox_stffse_1: single-ended skew-tolerant flip-flop (STFF-SE, Nedovic, Oklobdzija, Walker, ISSCC 2002, 19.5), falling edge, 37 devices.
Nets are joined by labels at the device terminals (no wires).  L=0.13u except the delay inverters D1-D3 (L=0.30u).
Clock: CLK -> clkb -> ck1 -> ck2 -> ck3 -> CKD (five inverters: CKD rises five gate delays after CLK falls; the window).
Stage one: C_S = AOI21(CLK, CKD.S_b): high from the falling CLK edge until CKD rises, kept high while CLK=0 once S_b falls.
S_b precharged by MP_PR (gate C_S), evaluated by MN_E1 (D) over MN_E2 (C_S); S = NOT S_b (MN_IS/MP_IS);
keeper of S_b while C_S is high: MN_K1 (S) over MN_K2 (C_S) holds a low S_b, weak MP_K (S) a high S_b.
Stage two: X (= Q_N inside) pulled low by MN_X (S), high by MP_X1 (CLK) + MP_X2 (C_S) in series;
hold: Y = NOT X (MN_Y/MP_Y), feedback Y -> X through MN_F1 (Y) + MN_F2 (CLK) and MP_F1 (Y) + MP_F2 (C_S).
Outputs: Q = NOT X (MN_Q/MP_Q), Q_N = NOT Y (MN_QN/MP_QN).} 0 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN_CI
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l_MN_CI_0 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -20 0 0 0 {name=l_MN_CI_1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 30 0 0 {name=l_MN_CI_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l_MN_CI_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP_CI
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 30 0 0 {name=l_MP_CI_0 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 180 0 0 0 {name=l_MP_CI_1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 220 -30 0 0 {name=l_MP_CI_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 0 0 1 {name=l_MP_CI_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN_D1
l=0.30u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 0 {name=l_MN_D1_0 sig_type=std_logic lab=ck1}
C {lab_pin.sym} 380 0 0 0 {name=l_MN_D1_1 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 420 30 0 0 {name=l_MN_D1_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l_MN_D1_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP_D1
l=0.30u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 30 0 0 {name=l_MP_D1_0 sig_type=std_logic lab=ck1}
C {lab_pin.sym} 580 0 0 0 {name=l_MP_D1_1 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 620 -30 0 0 {name=l_MP_D1_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 0 0 1 {name=l_MP_D1_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN_D2
l=0.30u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 0 {name=l_MN_D2_0 sig_type=std_logic lab=ck2}
C {lab_pin.sym} 780 0 0 0 {name=l_MN_D2_1 sig_type=std_logic lab=ck1}
C {lab_pin.sym} 820 30 0 0 {name=l_MN_D2_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l_MN_D2_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MP_D2
l=0.30u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 30 0 0 {name=l_MP_D2_0 sig_type=std_logic lab=ck2}
C {lab_pin.sym} 980 0 0 0 {name=l_MP_D2_1 sig_type=std_logic lab=ck1}
C {lab_pin.sym} 1020 -30 0 0 {name=l_MP_D2_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 0 0 1 {name=l_MP_D2_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN_D3
l=0.30u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 0 {name=l_MN_D3_0 sig_type=std_logic lab=ck3}
C {lab_pin.sym} 1180 0 0 0 {name=l_MN_D3_1 sig_type=std_logic lab=ck2}
C {lab_pin.sym} 1220 30 0 0 {name=l_MN_D3_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l_MN_D3_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MP_D3
l=0.30u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 30 0 0 {name=l_MP_D3_0 sig_type=std_logic lab=ck3}
C {lab_pin.sym} 1380 0 0 0 {name=l_MP_D3_1 sig_type=std_logic lab=ck2}
C {lab_pin.sym} 1420 -30 0 0 {name=l_MP_D3_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 0 0 1 {name=l_MP_D3_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MN_D4
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -30 0 0 {name=l_MN_D4_0 sig_type=std_logic lab=CKD}
C {lab_pin.sym} 1580 0 0 0 {name=l_MN_D4_1 sig_type=std_logic lab=ck3}
C {lab_pin.sym} 1620 30 0 0 {name=l_MN_D4_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l_MN_D4_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MP_D4
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 30 0 0 {name=l_MP_D4_0 sig_type=std_logic lab=CKD}
C {lab_pin.sym} 1780 0 0 0 {name=l_MP_D4_1 sig_type=std_logic lab=ck3}
C {lab_pin.sym} 1820 -30 0 0 {name=l_MP_D4_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 0 0 1 {name=l_MP_D4_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MN_A1
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 -30 0 0 {name=l_MN_A1_0 sig_type=std_logic lab=C_S}
C {lab_pin.sym} 1980 0 0 0 {name=l_MN_A1_1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 2020 30 0 0 {name=l_MN_A1_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 0 0 1 {name=l_MN_A1_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=MN_A2
l=0.13u
w=0.96u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2220 -30 0 0 {name=l_MN_A2_0 sig_type=std_logic lab=C_S}
C {lab_pin.sym} 2180 0 0 0 {name=l_MN_A2_1 sig_type=std_logic lab=CKD}
C {lab_pin.sym} 2220 30 0 0 {name=l_MN_A2_2 sig_type=std_logic lab=an}
C {lab_pin.sym} 2220 0 0 1 {name=l_MN_A2_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN_A3
l=0.13u
w=0.96u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 270 0 0 {name=l_MN_A3_0 sig_type=std_logic lab=an}
C {lab_pin.sym} -20 300 0 0 {name=l_MN_A3_1 sig_type=std_logic lab=S_b}
C {lab_pin.sym} 20 330 0 0 {name=l_MN_A3_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l_MN_A3_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=MP_A1
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 330 0 0 {name=l_MP_A1_0 sig_type=std_logic lab=C_S}
C {lab_pin.sym} 180 300 0 0 {name=l_MP_A1_1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 220 270 0 0 {name=l_MP_A1_2 sig_type=std_logic lab=ap}
C {lab_pin.sym} 220 300 0 1 {name=l_MP_A1_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MP_A2
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 330 0 0 {name=l_MP_A2_0 sig_type=std_logic lab=ap}
C {lab_pin.sym} 380 300 0 0 {name=l_MP_A2_1 sig_type=std_logic lab=CKD}
C {lab_pin.sym} 420 270 0 0 {name=l_MP_A2_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 300 0 1 {name=l_MP_A2_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MP_A3
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 330 0 0 {name=l_MP_A3_0 sig_type=std_logic lab=ap}
C {lab_pin.sym} 580 300 0 0 {name=l_MP_A3_1 sig_type=std_logic lab=S_b}
C {lab_pin.sym} 620 270 0 0 {name=l_MP_A3_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 300 0 1 {name=l_MP_A3_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MP_PR
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 330 0 0 {name=l_MP_PR_0 sig_type=std_logic lab=S_b}
C {lab_pin.sym} 780 300 0 0 {name=l_MP_PR_1 sig_type=std_logic lab=C_S}
C {lab_pin.sym} 820 270 0 0 {name=l_MP_PR_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 300 0 1 {name=l_MP_PR_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MN_E1
l=0.13u
w=0.96u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 270 0 0 {name=l_MN_E1_0 sig_type=std_logic lab=S_b}
C {lab_pin.sym} 980 300 0 0 {name=l_MN_E1_1 sig_type=std_logic lab=D}
C {lab_pin.sym} 1020 330 0 0 {name=l_MN_E1_2 sig_type=std_logic lab=en}
C {lab_pin.sym} 1020 300 0 1 {name=l_MN_E1_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MN_E2
l=0.13u
w=0.96u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 270 0 0 {name=l_MN_E2_0 sig_type=std_logic lab=en}
C {lab_pin.sym} 1180 300 0 0 {name=l_MN_E2_1 sig_type=std_logic lab=C_S}
C {lab_pin.sym} 1220 330 0 0 {name=l_MN_E2_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 300 0 1 {name=l_MN_E2_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=MN_IS
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 270 0 0 {name=l_MN_IS_0 sig_type=std_logic lab=S}
C {lab_pin.sym} 1380 300 0 0 {name=l_MN_IS_1 sig_type=std_logic lab=S_b}
C {lab_pin.sym} 1420 330 0 0 {name=l_MN_IS_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 300 0 1 {name=l_MN_IS_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=MP_IS
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 330 0 0 {name=l_MP_IS_0 sig_type=std_logic lab=S}
C {lab_pin.sym} 1580 300 0 0 {name=l_MP_IS_1 sig_type=std_logic lab=S_b}
C {lab_pin.sym} 1620 270 0 0 {name=l_MP_IS_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 300 0 1 {name=l_MP_IS_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=MN_K1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 270 0 0 {name=l_MN_K1_0 sig_type=std_logic lab=S_b}
C {lab_pin.sym} 1780 300 0 0 {name=l_MN_K1_1 sig_type=std_logic lab=S}
C {lab_pin.sym} 1820 330 0 0 {name=l_MN_K1_2 sig_type=std_logic lab=kn}
C {lab_pin.sym} 1820 300 0 1 {name=l_MN_K1_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MN_K2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 270 0 0 {name=l_MN_K2_0 sig_type=std_logic lab=kn}
C {lab_pin.sym} 1980 300 0 0 {name=l_MN_K2_1 sig_type=std_logic lab=C_S}
C {lab_pin.sym} 2020 330 0 0 {name=l_MN_K2_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 300 0 1 {name=l_MN_K2_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 300 0 0 {name=MP_K
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2220 330 0 0 {name=l_MP_K_0 sig_type=std_logic lab=S_b}
C {lab_pin.sym} 2180 300 0 0 {name=l_MP_K_1 sig_type=std_logic lab=S}
C {lab_pin.sym} 2220 270 0 0 {name=l_MP_K_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 300 0 1 {name=l_MP_K_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN_X
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 570 0 0 {name=l_MN_X_0 sig_type=std_logic lab=X}
C {lab_pin.sym} -20 600 0 0 {name=l_MN_X_1 sig_type=std_logic lab=S}
C {lab_pin.sym} 20 630 0 0 {name=l_MN_X_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l_MN_X_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MP_X1
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 630 0 0 {name=l_MP_X1_0 sig_type=std_logic lab=xp}
C {lab_pin.sym} 180 600 0 0 {name=l_MP_X1_1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 220 570 0 0 {name=l_MP_X1_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 600 0 1 {name=l_MP_X1_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MP_X2
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 630 0 0 {name=l_MP_X2_0 sig_type=std_logic lab=X}
C {lab_pin.sym} 380 600 0 0 {name=l_MP_X2_1 sig_type=std_logic lab=C_S}
C {lab_pin.sym} 420 570 0 0 {name=l_MP_X2_2 sig_type=std_logic lab=xp}
C {lab_pin.sym} 420 600 0 1 {name=l_MP_X2_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MN_Y
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 570 0 0 {name=l_MN_Y_0 sig_type=std_logic lab=Y}
C {lab_pin.sym} 580 600 0 0 {name=l_MN_Y_1 sig_type=std_logic lab=X}
C {lab_pin.sym} 620 630 0 0 {name=l_MN_Y_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 600 0 1 {name=l_MN_Y_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MP_Y
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 630 0 0 {name=l_MP_Y_0 sig_type=std_logic lab=Y}
C {lab_pin.sym} 780 600 0 0 {name=l_MP_Y_1 sig_type=std_logic lab=X}
C {lab_pin.sym} 820 570 0 0 {name=l_MP_Y_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 600 0 1 {name=l_MP_Y_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=MN_F1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 570 0 0 {name=l_MN_F1_0 sig_type=std_logic lab=fn}
C {lab_pin.sym} 980 600 0 0 {name=l_MN_F1_1 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1020 630 0 0 {name=l_MN_F1_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 600 0 1 {name=l_MN_F1_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MN_F2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 570 0 0 {name=l_MN_F2_0 sig_type=std_logic lab=X}
C {lab_pin.sym} 1180 600 0 0 {name=l_MN_F2_1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1220 630 0 0 {name=l_MN_F2_2 sig_type=std_logic lab=fn}
C {lab_pin.sym} 1220 600 0 1 {name=l_MN_F2_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=MP_F1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 630 0 0 {name=l_MP_F1_0 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1380 600 0 0 {name=l_MP_F1_1 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1420 570 0 0 {name=l_MP_F1_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 600 0 1 {name=l_MP_F1_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MP_F2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 630 0 0 {name=l_MP_F2_0 sig_type=std_logic lab=X}
C {lab_pin.sym} 1580 600 0 0 {name=l_MP_F2_1 sig_type=std_logic lab=C_S}
C {lab_pin.sym} 1620 570 0 0 {name=l_MP_F2_2 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1620 600 0 1 {name=l_MP_F2_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MN_Q
l=0.13u
w=0.96u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 570 0 0 {name=l_MN_Q_0 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1780 600 0 0 {name=l_MN_Q_1 sig_type=std_logic lab=X}
C {lab_pin.sym} 1820 630 0 0 {name=l_MN_Q_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 600 0 1 {name=l_MN_Q_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MP_Q
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 630 0 0 {name=l_MP_Q_0 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1980 600 0 0 {name=l_MP_Q_1 sig_type=std_logic lab=X}
C {lab_pin.sym} 2020 570 0 0 {name=l_MP_Q_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 600 0 1 {name=l_MP_Q_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 600 0 0 {name=MN_QN
l=0.13u
w=0.96u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2220 570 0 0 {name=l_MN_QN_0 sig_type=std_logic lab=Q_N}
C {lab_pin.sym} 2180 600 0 0 {name=l_MN_QN_1 sig_type=std_logic lab=Y}
C {lab_pin.sym} 2220 630 0 0 {name=l_MN_QN_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 600 0 1 {name=l_MN_QN_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MP_QN
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 930 0 0 {name=l_MP_QN_0 sig_type=std_logic lab=Q_N}
C {lab_pin.sym} -20 900 0 0 {name=l_MP_QN_1 sig_type=std_logic lab=Y}
C {lab_pin.sym} 20 870 0 0 {name=l_MP_QN_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 900 0 1 {name=l_MP_QN_3 sig_type=std_logic lab=VDD}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=D}
C {ipin.sym} -200 -160 0 0 {name=p2 lab=CLK}
C {opin.sym} -120 -200 0 0 {name=p3 lab=Q}
C {opin.sym} -120 -160 0 0 {name=p4 lab=Q_N}
C {iopin.sym} -120 -120 0 0 {name=p5 lab=VDD}
C {iopin.sym} -120 -80 0 0 {name=p6 lab=VSS}
