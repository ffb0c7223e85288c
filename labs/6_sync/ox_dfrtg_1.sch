v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {ox_dfrtg_1: positive-edge TG master-slave DFF with active-low asynchronous reset RESET_B (26 devices, L=0.13u).
Nets are joined by labels at the device terminals (no wires).
Master TG open while CLK low; m2 = NAND(m1, RESET_B); master feedback clocked inverter m2->m1 drives while CLK high.
Slave TG open while CLK high; slave feedback clocked NAND(s2, RESET_B)->s1 drives while CLK low. Output inverter s1->Q.
RESET_B low: m2 = 1 (passed to s1 while CLK high) and s1 = 1 (while CLK low), so Q = 0 at once.} 0 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MN_C1
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 90 0 0 {name=l_MN_C1_0 sig_type=std_logic lab=cn}
C {lab_pin.sym} -20 120 0 0 {name=l_MN_C1_1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 150 0 0 {name=l_MN_C1_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 120 0 1 {name=l_MN_C1_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -40 0 0 {name=MP_C1
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -10 0 0 {name=l_MP_C1_0 sig_type=std_logic lab=cn}
C {lab_pin.sym} 180 -40 0 0 {name=l_MP_C1_1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 220 -70 0 0 {name=l_MP_C1_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -40 0 1 {name=l_MP_C1_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 120 0 0 {name=MN_C2
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 90 0 0 {name=l_MN_C2_0 sig_type=std_logic lab=cp}
C {lab_pin.sym} 380 120 0 0 {name=l_MN_C2_1 sig_type=std_logic lab=cn}
C {lab_pin.sym} 420 150 0 0 {name=l_MN_C2_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 120 0 1 {name=l_MN_C2_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -40 0 0 {name=MP_C2
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -10 0 0 {name=l_MP_C2_0 sig_type=std_logic lab=cp}
C {lab_pin.sym} 580 -40 0 0 {name=l_MP_C2_1 sig_type=std_logic lab=cn}
C {lab_pin.sym} 620 -70 0 0 {name=l_MP_C2_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -40 0 1 {name=l_MP_C2_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 120 0 0 {name=MN_TM
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 90 0 0 {name=l_MN_TM_0 sig_type=std_logic lab=m1}
C {lab_pin.sym} 780 120 0 0 {name=l_MN_TM_1 sig_type=std_logic lab=cn}
C {lab_pin.sym} 820 150 0 0 {name=l_MN_TM_2 sig_type=std_logic lab=D}
C {lab_pin.sym} 820 120 0 1 {name=l_MN_TM_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -40 0 0 {name=MP_TM
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -10 0 0 {name=l_MP_TM_0 sig_type=std_logic lab=m1}
C {lab_pin.sym} 980 -40 0 0 {name=l_MP_TM_1 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1020 -70 0 0 {name=l_MP_TM_2 sig_type=std_logic lab=D}
C {lab_pin.sym} 1020 -40 0 1 {name=l_MP_TM_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 120 0 0 {name=MN_IMA
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 90 0 0 {name=l_MN_IMA_0 sig_type=std_logic lab=im_n}
C {lab_pin.sym} 1180 120 0 0 {name=l_MN_IMA_1 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1220 150 0 0 {name=l_MN_IMA_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 120 0 1 {name=l_MN_IMA_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 120 0 0 {name=MN_IMB
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 90 0 0 {name=l_MN_IMB_0 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1380 120 0 0 {name=l_MN_IMB_1 sig_type=std_logic lab=RESET_B}
C {lab_pin.sym} 1420 150 0 0 {name=l_MN_IMB_2 sig_type=std_logic lab=im_n}
C {lab_pin.sym} 1420 120 0 1 {name=l_MN_IMB_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -40 0 0 {name=MP_IMA
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -10 0 0 {name=l_MP_IMA_0 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1580 -40 0 0 {name=l_MP_IMA_1 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1620 -70 0 0 {name=l_MP_IMA_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 -40 0 1 {name=l_MP_IMA_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -40 0 0 {name=MP_IMB
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 -10 0 0 {name=l_MP_IMB_0 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1780 -40 0 0 {name=l_MP_IMB_1 sig_type=std_logic lab=RESET_B}
C {lab_pin.sym} 1820 -70 0 0 {name=l_MP_IMB_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -40 0 1 {name=l_MP_IMB_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 120 0 0 {name=MN_FM1
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 90 0 0 {name=l_MN_FM1_0 sig_type=std_logic lab=fm_n}
C {lab_pin.sym} 1980 120 0 0 {name=l_MN_FM1_1 sig_type=std_logic lab=m2}
C {lab_pin.sym} 2020 150 0 0 {name=l_MN_FM1_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 120 0 1 {name=l_MN_FM1_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 120 0 0 {name=MN_FM2
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2220 90 0 0 {name=l_MN_FM2_0 sig_type=std_logic lab=m1}
C {lab_pin.sym} 2180 120 0 0 {name=l_MN_FM2_1 sig_type=std_logic lab=cp}
C {lab_pin.sym} 2220 150 0 0 {name=l_MN_FM2_2 sig_type=std_logic lab=fm_n}
C {lab_pin.sym} 2220 120 0 1 {name=l_MN_FM2_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -40 0 0 {name=MP_FM1
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2420 -10 0 0 {name=l_MP_FM1_0 sig_type=std_logic lab=fm_p}
C {lab_pin.sym} 2380 -40 0 0 {name=l_MP_FM1_1 sig_type=std_logic lab=m2}
C {lab_pin.sym} 2420 -70 0 0 {name=l_MP_FM1_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 -40 0 1 {name=l_MP_FM1_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -40 0 0 {name=MP_FM2
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2620 -10 0 0 {name=l_MP_FM2_0 sig_type=std_logic lab=m1}
C {lab_pin.sym} 2580 -40 0 0 {name=l_MP_FM2_1 sig_type=std_logic lab=cn}
C {lab_pin.sym} 2620 -70 0 0 {name=l_MP_FM2_2 sig_type=std_logic lab=fm_p}
C {lab_pin.sym} 2620 -40 0 1 {name=l_MP_FM2_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 120 0 0 {name=MN_TS
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2820 90 0 0 {name=l_MN_TS_0 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2780 120 0 0 {name=l_MN_TS_1 sig_type=std_logic lab=cp}
C {lab_pin.sym} 2820 150 0 0 {name=l_MN_TS_2 sig_type=std_logic lab=m2}
C {lab_pin.sym} 2820 120 0 1 {name=l_MN_TS_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -40 0 0 {name=MP_TS
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3020 -10 0 0 {name=l_MP_TS_0 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2980 -40 0 0 {name=l_MP_TS_1 sig_type=std_logic lab=cn}
C {lab_pin.sym} 3020 -70 0 0 {name=l_MP_TS_2 sig_type=std_logic lab=m2}
C {lab_pin.sym} 3020 -40 0 1 {name=l_MP_TS_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 120 0 0 {name=MN_IS
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3220 90 0 0 {name=l_MN_IS_0 sig_type=std_logic lab=s2}
C {lab_pin.sym} 3180 120 0 0 {name=l_MN_IS_1 sig_type=std_logic lab=s1}
C {lab_pin.sym} 3220 150 0 0 {name=l_MN_IS_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 120 0 1 {name=l_MN_IS_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -40 0 0 {name=MP_IS
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3420 -10 0 0 {name=l_MP_IS_0 sig_type=std_logic lab=s2}
C {lab_pin.sym} 3380 -40 0 0 {name=l_MP_IS_1 sig_type=std_logic lab=s1}
C {lab_pin.sym} 3420 -70 0 0 {name=l_MP_IS_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3420 -40 0 1 {name=l_MP_IS_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 120 0 0 {name=MN_FS2
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3620 90 0 0 {name=l_MN_FS2_0 sig_type=std_logic lab=s1}
C {lab_pin.sym} 3580 120 0 0 {name=l_MN_FS2_1 sig_type=std_logic lab=cn}
C {lab_pin.sym} 3620 150 0 0 {name=l_MN_FS2_2 sig_type=std_logic lab=fs_n}
C {lab_pin.sym} 3620 120 0 1 {name=l_MN_FS2_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 120 0 0 {name=MN_FS1
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3820 90 0 0 {name=l_MN_FS1_0 sig_type=std_logic lab=fs_n}
C {lab_pin.sym} 3780 120 0 0 {name=l_MN_FS1_1 sig_type=std_logic lab=s2}
C {lab_pin.sym} 3820 150 0 0 {name=l_MN_FS1_2 sig_type=std_logic lab=fs_n2}
C {lab_pin.sym} 3820 120 0 1 {name=l_MN_FS1_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 120 0 0 {name=MN_FS3
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4020 90 0 0 {name=l_MN_FS3_0 sig_type=std_logic lab=fs_n2}
C {lab_pin.sym} 3980 120 0 0 {name=l_MN_FS3_1 sig_type=std_logic lab=RESET_B}
C {lab_pin.sym} 4020 150 0 0 {name=l_MN_FS3_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4020 120 0 1 {name=l_MN_FS3_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -40 0 0 {name=MP_FS2
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4220 -10 0 0 {name=l_MP_FS2_0 sig_type=std_logic lab=s1}
C {lab_pin.sym} 4180 -40 0 0 {name=l_MP_FS2_1 sig_type=std_logic lab=cp}
C {lab_pin.sym} 4220 -70 0 0 {name=l_MP_FS2_2 sig_type=std_logic lab=fs_p}
C {lab_pin.sym} 4220 -40 0 1 {name=l_MP_FS2_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 -40 0 0 {name=MP_FS1
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4420 -10 0 0 {name=l_MP_FS1_0 sig_type=std_logic lab=fs_p}
C {lab_pin.sym} 4380 -40 0 0 {name=l_MP_FS1_1 sig_type=std_logic lab=s2}
C {lab_pin.sym} 4420 -70 0 0 {name=l_MP_FS1_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4420 -40 0 1 {name=l_MP_FS1_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 -40 0 0 {name=MP_FS3
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4620 -10 0 0 {name=l_MP_FS3_0 sig_type=std_logic lab=fs_p}
C {lab_pin.sym} 4580 -40 0 0 {name=l_MP_FS3_1 sig_type=std_logic lab=RESET_B}
C {lab_pin.sym} 4620 -70 0 0 {name=l_MP_FS3_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4620 -40 0 1 {name=l_MP_FS3_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 120 0 0 {name=MN_O
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4820 90 0 0 {name=l_MN_O_0 sig_type=std_logic lab=Q}
C {lab_pin.sym} 4780 120 0 0 {name=l_MN_O_1 sig_type=std_logic lab=s1}
C {lab_pin.sym} 4820 150 0 0 {name=l_MN_O_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4820 120 0 1 {name=l_MN_O_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 -40 0 0 {name=MP_O
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 5020 -10 0 0 {name=l_MP_O_0 sig_type=std_logic lab=Q}
C {lab_pin.sym} 4980 -40 0 0 {name=l_MP_O_1 sig_type=std_logic lab=s1}
C {lab_pin.sym} 5020 -70 0 0 {name=l_MP_O_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5020 -40 0 1 {name=l_MP_O_3 sig_type=std_logic lab=VDD}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=D}
C {ipin.sym} -200 -160 0 0 {name=p2 lab=CLK}
C {ipin.sym} -200 -120 0 0 {name=p6 lab=RESET_B}
C {opin.sym} -120 -200 0 0 {name=p3 lab=Q}
C {iopin.sym} -120 -160 0 0 {name=p4 lab=VDD}
C {iopin.sym} -120 -120 0 0 {name=p5 lab=VSS}
