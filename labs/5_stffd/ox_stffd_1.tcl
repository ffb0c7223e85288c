# ox_stffd_1: lab-5 reference layout, differential skew-tolerant flip-flop (STFF-D), falling edge.
# Magic Tcl layout, built on flow/template.tcl.  Nets as in ox_stffd_1.sch:
#   C_S = NOR(CLK, R), C_R = NOR(CLK, S) (csp, crp: their PMOS middle nodes);
#   S_b: precharge MP_PS (C_S), evaluation MN_ES (D) over MN_FS (C_S, node fs), keeper MN_KS (S)
#   over MN_FKS (C_S, node ks); S = NOT S_b; R_b, R the mirror image with D_b = NOT D, C_R;
#   stage two: Q up by S_b, down by R, Q_N up by R_b, down by S; keepers Q_N -> Q (gates R, S_b,
#   nodes qp/qn) and Q -> Q_N (gates S, R_b, nodes np/nn).
#
# Segments, left to right:  [NOR C_S | S inverter]  [S_b stage]  [D inverter]  [R_b stage, mirrored]
#                           [R inverter | NOR C_R]  [stage two: Q half, Q_N half (mirrored)]
# The two stage-one halves sit either side of the D inverter: D reaches MN_ES and D_b reaches MN_ER
# by Metal1 lines in the gap (y 1.85), as do C_S (MN_FKS -> MP_PS/MN_FS) and C_R over their VDD/VSS
# columns.
#
# Metal2 tracks (y, um), one net per y over any x:
#   0.59  S_b (S inverter, S_b stage, MP_QU/MN_QK1)
#   1.02  R_b (R_b stage, R inverter, MP_NU/MN_NK1)
#   1.45  S   (S inverter -> keeper, NOR C_R, MN_ND/MP_NK1)
#   1.98  R   (NOR C_S, keeper, R inverter, MN_QD/MP_QK1)
#   2.41  CLK (the two NORs), then Q (stage two)
#   2.84  C_S (NOR -> S_b stage), C_R (R_b stage -> NOR), then Q_N (stage two)
# The S_b and R_b contacts beside the D and D_b lines reach the two low tracks only, under the lines.
set Y(sb) 0.59; set Y(rb) 1.02; set Y(s) 1.45; set Y(r) 1.98; set Y(ck) 2.41; set Y(c) 2.84
set yj 1.85                          ;# the Metal1 lines in the gap (D, D_b, C_S, C_R)
# Device widths (um; gate length 0.13 um), as in the schematic.  A variable set before this file
# is sourced wins (sizing experiments).
foreach {k v} [list \
    WPC 1.2 WNC 0.42   WPI 0.84 WNI 0.42   WPP 0.42 WF 0.96 WE 0.96 WK 0.30 \
    WPD 0.64 WND 0.42   WPU 1.2 WNQ 0.96 WKQ 0.30] {
    if {![info exists $k]} { set $k $v }
}
# WPC/WNC NOR gates; WPI/WNI S and R inverters; WPP precharge; WF evaluation foot; WE evaluation
# (D, D_b); WK keeper and its foot; WPD/WND D inverter; WPU output pull-up, WNQ output pull-down,
# WKQ output keepers.

# gate contact heights: in the gap of each gate's own devices
set yCK [expr {min(1.55, 3.30 - $WPC - 0.29)}]       ;# NOR gates (CLK, R, S)
set yI  [expr {min(1.45, 3.30 - $WPI - 0.29)}]       ;# inverters' gate (S_b, R_b)
set yU  [expr {min(1.30, 3.30 - $WPU - 0.29)}]       ;# output pull-up gates (S_b, R_b)

ox::begin ox_stffd_1
ox::columns 0.54 [list \
    {c CS1 vss} [list g CSRG $WPC $WNC $yCK narrow] {c CS2 open N} [list g CLA $WPC $WNC $yCK narrow] {c V2 rail} \
    [list g ISG $WPI $WNI $yI narrow] {c SS strap} \
    brk \
    {c SBA open N} [list gn KSG $WK $Y(s) thin] [list gn FKG $WK $yj thin] {c VS1 rail} \
    [list g PSG $WPP $WF $yj narrow] [list c SBB open P] [list gn ESG $WE $yj thin] {c SBC open N} \
    brk \
    {c VD rail} [list g DIG $WPD $WND $yj narrow] {c DB strap} \
    brk \
    {c RBC open N} [list gn ERG $WE $yj thin] {c RBB open P} [list g PRG $WPP $WF $yj narrow] {c VR1 rail} \
    [list gn FKRG $WK $yj thin] [list gn KRG $WK $Y(r) thin] {c RBA open N} \
    brk \
    {c RR strap} [list g IRG $WPI $WNI $yI narrow] {c V4 rail} \
    [list g CLB $WPC $WNC $yCK narrow] {c CR2 open N} [list g CRSG $WPC $WNC $Y(s) narrow] {c CR1 vss} \
    brk \
    {c V5 rail} [list g QUG $WPU $WKQ $yU narrow] {c Q2 open P} [list g QKG $WKQ $WKQ 2.30 narrow] grid {c Q3 open N} \
    [list g QDG $WKQ $WNQ $Y(r) narrow] {c V6 rail} \
    [list g NDG $WKQ $WNQ $yj narrow] grid {c N3 open N} [list g NKG $WKQ $WKQ $Y(ck) narrow] {c N2 open P} \
    [list g NUG $WPU $WKQ $yU narrow] {c V7 rail} \
]

# --- Metal1 lines in the gap: D, D_b, C_S, C_R
ox::rect m1 [ox::colx ESG] [expr {$yj-0.08}] [ox::colx DIG] [expr {$yj+0.08}]
ox::rect m1 [ox::colx DB] [expr {$yj-0.08}] [ox::colx ERG] [expr {$yj+0.08}]
ox::rect m1 [ox::colx FKG] [expr {$yj-0.08}] [ox::colx PSG] [expr {$yj+0.08}]
ox::rect m1 [ox::colx PRG] [expr {$yj-0.08}] [ox::colx FKRG] [expr {$yj+0.08}]
# --- S_b (0.59)
ox::m1v ISG $yI $Y(sb); ox::m1v SBB $Y(sb) 3.00; ox::m1v QUG $yU $Y(sb)
ox::track $Y(sb) {ISG SBA SBB SBC QUG}
# --- R_b (1.02)
ox::m1v IRG $yI $Y(rb); ox::m1v RBB $Y(rb) 3.00; ox::m1v NUG $yU $Y(rb)
ox::track $Y(rb) {RBC RBB RBA IRG NUG}
# --- S (1.45)
ox::m1v NDG $yj $Y(s)
ox::track $Y(s) {SS KSG CRSG NDG}
# --- R (1.98)
ox::m1v CSRG $yCK $Y(r)
ox::track $Y(r) {CSRG KRG RR QDG}
# --- CLK (2.41): the pin on CLA
ox::m1v CLA 0.55 $Y(ck); ox::m1v CLB $yCK $Y(ck)
ox::track $Y(ck) {CLA CLB}
# --- C_S, C_R (2.84)
ox::m1v CS2 1.00 $Y(c); ox::m1v PSG $yj $Y(c)
ox::track $Y(c) {CS1 CS2 PSG}
ox::m1v CR2 1.00 $Y(c); ox::m1v PRG $yj $Y(c)
ox::track $Y(c) {PRG CR2 CR1}
# --- stage two: Q (2.41), Q_N (2.84)
ox::m1v Q3 1.00 $Y(ck)
ox::track $Y(ck) {Q2 Q3 NKG}
ox::m1v QKG 2.30 $Y(c); ox::m1v N3 1.00 $Y(c)
ox::track $Y(c) {QKG N3 N2}
# gate contacts that sit on their track: a Metal1 line over the gate meets the Metal1 area rule
ox::m1v KSG 0.95 $Y(s); ox::m1v CRSG 0.95 $Y(s); ox::m1v KRG $Y(r) 2.50; ox::m1v QDG $Y(r) 2.50
ox::m1v NKG 1.90 $Y(ck)
# --- pins
ox::m1v DIG 0.55 $yj
ox::pin D DIG 0.55 1.40 input signal
ox::pin CLK CLA 0.55 1.40 input signal
ox::pin Q Q3 0.70 2.30 output signal
ox::pin Q_N N3 0.70 2.70 output signal
# internal net names (kept by extraction, for benches that probe them): the schematic's names
ox::netlabel D_b DB 1.2
ox::netlabel C_S CS2 1.2
ox::netlabel C_R CR2 1.2
ox::netlabel S_b SBA 1.0
ox::netlabel R_b RBA 1.0
ox::netlabel S SS 1.2
ox::netlabel R RR 1.2
