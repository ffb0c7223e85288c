v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {ox_sdff_1: semi-dynamic flip-flop (Klass) with conditional shutoff and keepers, x1.
Dynamic node x precharged by CLK low (MP_PX); evaluates through MN_N3 (CLK), MN_N2 (D), MN_N1 (s).
s = NAND(x, ckd): ckd is CLK delayed by two inverters, so the window closes unless x has fallen
(conditional shutoff). Keeper on x: MP_KI/MN_KI with weak feedback MP_KF/MN_KF (L=0.26u).
Output Q: MP_O (x low), MN_O1/MN_O2 (x high and CLK high); keeper on Q: MP_QI/MN_QI, weak MP_QF/MN_QF.
Nets joined by labels at the device terminals (no wires).} 0 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP_I1
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l_MP_I1_d sig_type=std_logic lab=ckb}
C {lab_pin.sym} -20 0 0 0 {name=l_MP_I1_g sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 30 0 0 {name=l_MP_I1_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l_MP_I1_b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN_I1
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 0 {name=l_MN_I1_d sig_type=std_logic lab=ckb}
C {lab_pin.sym} 180 0 0 0 {name=l_MN_I1_g sig_type=std_logic lab=CLK}
C {lab_pin.sym} 220 30 0 0 {name=l_MN_I1_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l_MN_I1_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP_I2
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 0 {name=l_MP_I2_d sig_type=std_logic lab=ckd}
C {lab_pin.sym} 380 0 0 0 {name=l_MP_I2_g sig_type=std_logic lab=ckb}
C {lab_pin.sym} 420 30 0 0 {name=l_MP_I2_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 0 0 1 {name=l_MP_I2_b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN_I2
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 0 {name=l_MN_I2_d sig_type=std_logic lab=ckd}
C {lab_pin.sym} 580 0 0 0 {name=l_MN_I2_g sig_type=std_logic lab=ckb}
C {lab_pin.sym} 620 30 0 0 {name=l_MN_I2_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l_MN_I2_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP_NX
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 0 {name=l_MP_NX_d sig_type=std_logic lab=s}
C {lab_pin.sym} 780 0 0 0 {name=l_MP_NX_g sig_type=std_logic lab=x}
C {lab_pin.sym} 820 30 0 0 {name=l_MP_NX_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 0 0 1 {name=l_MP_NX_b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MP_NC
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -30 0 0 {name=l_MP_NC_d sig_type=std_logic lab=s}
C {lab_pin.sym} 980 0 0 0 {name=l_MP_NC_g sig_type=std_logic lab=ckd}
C {lab_pin.sym} 1020 30 0 0 {name=l_MP_NC_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 0 0 1 {name=l_MP_NC_b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN_NX
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 0 {name=l_MN_NX_d sig_type=std_logic lab=s}
C {lab_pin.sym} 1180 0 0 0 {name=l_MN_NX_g sig_type=std_logic lab=x}
C {lab_pin.sym} 1220 30 0 0 {name=l_MN_NX_s sig_type=std_logic lab=ns}
C {lab_pin.sym} 1220 0 0 1 {name=l_MN_NX_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MN_NC
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -30 0 0 {name=l_MN_NC_d sig_type=std_logic lab=ns}
C {lab_pin.sym} 1380 0 0 0 {name=l_MN_NC_g sig_type=std_logic lab=ckd}
C {lab_pin.sym} 1420 30 0 0 {name=l_MN_NC_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 0 0 1 {name=l_MN_NC_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP_PX
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 0 {name=l_MP_PX_d sig_type=std_logic lab=x}
C {lab_pin.sym} -20 200 0 0 {name=l_MP_PX_g sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 230 0 0 {name=l_MP_PX_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 200 0 1 {name=l_MP_PX_b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MN_N3
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 170 0 0 {name=l_MN_N3_d sig_type=std_logic lab=x}
C {lab_pin.sym} 180 200 0 0 {name=l_MN_N3_g sig_type=std_logic lab=CLK}
C {lab_pin.sym} 220 230 0 0 {name=l_MN_N3_s sig_type=std_logic lab=n3}
C {lab_pin.sym} 220 200 0 1 {name=l_MN_N3_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MN_N2
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 170 0 0 {name=l_MN_N2_d sig_type=std_logic lab=n3}
C {lab_pin.sym} 380 200 0 0 {name=l_MN_N2_g sig_type=std_logic lab=D}
C {lab_pin.sym} 420 230 0 0 {name=l_MN_N2_s sig_type=std_logic lab=n2}
C {lab_pin.sym} 420 200 0 1 {name=l_MN_N2_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MN_N1
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 170 0 0 {name=l_MN_N1_d sig_type=std_logic lab=n2}
C {lab_pin.sym} 580 200 0 0 {name=l_MN_N1_g sig_type=std_logic lab=s}
C {lab_pin.sym} 620 230 0 0 {name=l_MN_N1_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=l_MN_N1_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MP_KI
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 170 0 0 {name=l_MP_KI_d sig_type=std_logic lab=xb}
C {lab_pin.sym} 780 200 0 0 {name=l_MP_KI_g sig_type=std_logic lab=x}
C {lab_pin.sym} 820 230 0 0 {name=l_MP_KI_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 200 0 1 {name=l_MP_KI_b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MN_KI
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 170 0 0 {name=l_MN_KI_d sig_type=std_logic lab=xb}
C {lab_pin.sym} 980 200 0 0 {name=l_MN_KI_g sig_type=std_logic lab=x}
C {lab_pin.sym} 1020 230 0 0 {name=l_MN_KI_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 200 0 1 {name=l_MN_KI_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MP_KF
l=0.26u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 170 0 0 {name=l_MP_KF_d sig_type=std_logic lab=x}
C {lab_pin.sym} 1180 200 0 0 {name=l_MP_KF_g sig_type=std_logic lab=xb}
C {lab_pin.sym} 1220 230 0 0 {name=l_MP_KF_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 200 0 1 {name=l_MP_KF_b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MN_KF
l=0.26u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 170 0 0 {name=l_MN_KF_d sig_type=std_logic lab=x}
C {lab_pin.sym} 1380 200 0 0 {name=l_MN_KF_g sig_type=std_logic lab=xb}
C {lab_pin.sym} 1420 230 0 0 {name=l_MN_KF_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 200 0 1 {name=l_MN_KF_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MP_O
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 0 {name=l_MP_O_d sig_type=std_logic lab=Q}
C {lab_pin.sym} -20 400 0 0 {name=l_MP_O_g sig_type=std_logic lab=x}
C {lab_pin.sym} 20 430 0 0 {name=l_MP_O_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 400 0 1 {name=l_MP_O_b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MN_O1
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 370 0 0 {name=l_MN_O1_d sig_type=std_logic lab=Q}
C {lab_pin.sym} 180 400 0 0 {name=l_MN_O1_g sig_type=std_logic lab=x}
C {lab_pin.sym} 220 430 0 0 {name=l_MN_O1_s sig_type=std_logic lab=no}
C {lab_pin.sym} 220 400 0 1 {name=l_MN_O1_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MN_O2
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 370 0 0 {name=l_MN_O2_d sig_type=std_logic lab=no}
C {lab_pin.sym} 380 400 0 0 {name=l_MN_O2_g sig_type=std_logic lab=CLK}
C {lab_pin.sym} 420 430 0 0 {name=l_MN_O2_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 400 0 1 {name=l_MN_O2_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MP_QI
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 370 0 0 {name=l_MP_QI_d sig_type=std_logic lab=qb}
C {lab_pin.sym} 580 400 0 0 {name=l_MP_QI_g sig_type=std_logic lab=Q}
C {lab_pin.sym} 620 430 0 0 {name=l_MP_QI_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 400 0 1 {name=l_MP_QI_b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MN_QI
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 370 0 0 {name=l_MN_QI_d sig_type=std_logic lab=qb}
C {lab_pin.sym} 780 400 0 0 {name=l_MN_QI_g sig_type=std_logic lab=Q}
C {lab_pin.sym} 820 430 0 0 {name=l_MN_QI_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 400 0 1 {name=l_MN_QI_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=MP_QF
l=0.26u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 370 0 0 {name=l_MP_QF_d sig_type=std_logic lab=Q}
C {lab_pin.sym} 980 400 0 0 {name=l_MP_QF_g sig_type=std_logic lab=qb}
C {lab_pin.sym} 1020 430 0 0 {name=l_MP_QF_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 400 0 1 {name=l_MP_QF_b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MN_QF
l=0.26u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 370 0 0 {name=l_MN_QF_d sig_type=std_logic lab=Q}
C {lab_pin.sym} 1180 400 0 0 {name=l_MN_QF_g sig_type=std_logic lab=qb}
C {lab_pin.sym} 1220 430 0 0 {name=l_MN_QF_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 400 0 1 {name=l_MN_QF_b sig_type=std_logic lab=VSS}
C {ipin.sym} -380 -160 0 0 {name=p1 lab=D}
C {ipin.sym} -300 -120 0 0 {name=p2 lab=CLK}
C {opin.sym} -380 -80 0 0 {name=p3 lab=Q}
C {iopin.sym} -300 -40 0 0 {name=p4 lab=VDD}
C {iopin.sym} -380 0 0 0 {name=p5 lab=VSS}
