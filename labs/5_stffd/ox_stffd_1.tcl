# ox_stffd_1: lab-5 reference layout, differential skew-tolerant flip-flop (STFF-D), falling edge.
# Magic Tcl layout, built on flow/template.tcl.  Nets as in ox_stffd_1.sch:
#   C_S = NOR(CLK, R), C_R = NOR(CLK, S) (csp, crp: their PMOS middle nodes);
#   S_b: precharge MP_PS (C_S), evaluation MN_ES (D) over MN_FS (C_S, node fs), keeper MN_KS (S)
#   over MN_FKS (C_S, node ks); S = NOT S_b; R_b, R the mirror image with D_b = NOT D, C_R;
#   stage two: Q up by S_b, down by R, Q_N up by R_b, down by S; keepers Q_N -> Q (gates R, S_b,
#   nodes qp/qn) and Q -> Q_N (gates S, R_b, nodes np/nn).
#
# Segments, left to right:  [NOR C_S]  [S inverter]  [S_b stage]  [stage two: Q half, Q_N half
#                           (mirrored) | D inverter]  [R_b stage, mirrored]  [R inverter]  [NOR C_R]
# Each stage-one half sits beside the stage-two half it drives (S_b -> MP_QU, R_b -> MP_NU: the
# dynamic nodes' wires stay short); S, R, CLK and D cross the cell.  C_S (MN_FKS -> MP_PS/MN_FS),
# C_R and D_b (D inverter -> MN_ER) run in Metal1 in the gap (y yj) over VDD/VSS or N-only columns.
#
# Metal2 tracks (y, um), one net per y over any x (x order of the segments):
#   0.59  S_b (S inverter, S_b stage, MP_QU/MN_QK1), then Q_N (keepers), then C_R (R_b stage -> NOR)
#   1.02  C_S (NOR -> S_b stage), then Q (keepers), then R_b (MP_NU/MN_NK1, R_b stage, R inverter):
#         R_b is low because the D_b line passes over its contact column
#   1.45  D   (pin on the D inverter -> MN_ES)
#   1.98  S   (S inverter -> keeper, MN_ND/MP_NK1, NOR C_R)
#   2.41  R   (NOR C_S, MN_QD/MP_QK1, keeper, R inverter)
#   2.84  CLK (pin on the NOR C_S -> NOR C_R)
# Sized on the R+C extraction (tt, ideal clock, 25 fF loads): with the stage-one halves beside the
# stage-two halves and the S/R inverters at 1.2/0.64 (were 0.84/0.42, halves side by side around
# the D inverter) clk-to-Q falling 442 -> 399 ps, rising 305 -> 296 ps.
set Y(1) 0.59; set Y(2) 1.02; set Y(d) 1.45; set Y(s) 1.98; set Y(r) 2.41; set Y(ck) 2.84
# Device widths (um; gate length 0.13 um), as in the schematic.  A variable set before this file
# is sourced wins (sizing experiments).
foreach {k v} [list \
    WPC 1.2 WNC 0.42   WPI 1.2 WNI 0.64   WPP 0.42 WF 0.96 WE 0.96 WK 0.30 \
    WPD 0.64 WND 0.42   WPU 1.2 WNQ 0.96 WKQ 0.30] {
    if {![info exists $k]} { set $k $v }
}
# WPC/WNC NOR gates; WPI/WNI S and R inverters; WPP precharge; WF evaluation foot; WE evaluation
# (D, D_b); WK keeper and its foot; WPD/WND D inverter; WPU output pull-up, WNQ output pull-down,
# WKQ output keepers.

# gate contact heights: in the gap of each gate's own devices (0.33 over an NMOS, 0.29 under a PMOS)
# the Metal1 lines in the gap (D_b, C_S, C_R): over the widest NMOS they pass (no single device is
# wider than 0.96 N / 1.2 P: the active would come too close to the NWell edge at 1.75)
set yj [expr {max(1.85, round(50*(0.48 + max($WE, $WF, $WNQ) + 0.33))/50.0)}]
set yQD [expr {max(1.98, $yj)}]                      ;# output pull-down gate (R)
set yK 1.45                                          ;# output keepers' gates (Q, Q_N)
set yCK [expr {min(1.55, 3.30 - $WPC - 0.29)}]       ;# NOR gates (CLK, R, S)
set yI  [expr {min(1.45, 3.30 - $WPI - 0.29)}]       ;# inverters' gate (S_b, R_b)
set yU  [expr {min(1.30, 3.30 - $WPU - 0.29)}]       ;# output pull-up gates (S_b, R_b)

ox::begin ox_stffd_1
ox::columns 0.54 [list \
    {c CS1 vdd} [list g CLA $WPC $WNC $yCK narrow] {c CS2 rail N} [list g CSRG $WPC $WNC $yCK narrow] {c CS3 strap} \
    brk \
    {c V2 rail} [list g ISG $WPI $WNI $yI narrow] {c SS strap} \
    brk \
    {c SBA open N} [list gn KSG $WK $Y(s) thin] [list gn FKG $WK $yj thin] {c VS1 rail} \
    [list g PSG $WPP $WF $yj narrow] {c SBB open P} [list gn ESG $WE $yj thin] {c SBC open N} \
    brk \
    {c V5 rail} [list g QUG $WPU $WKQ $yU narrow] {c Q2 open P} [list g QKG $WKQ $WKQ $yK narrow] grid {c Q3 open N} \
    [list g QDG $WKQ $WNQ $yQD narrow] {c V6 rail} \
    [list g NDG $WKQ $WNQ $yj narrow] grid {c N3 open N} [list g NKG $WKQ $WKQ $yK narrow] {c N2 open P} \
    [list g NUG $WPU $WKQ $yU narrow] {c V7 rail} [list g DIG $WPD $WND $Y(d) narrow] {c DB strap} \
    brk \
    {c RBC open N} [list gn ERG $WE $yj thin] {c RBB open P} [list g PRG $WPP $WF $yj narrow] {c VR1 rail} \
    [list gn FKRG $WK $yj thin] [list gn KRG $WK $Y(r) thin] {c RBA open N} \
    brk \
    {c V3 rail} [list g IRG $WPI $WNI $yI narrow] {c RR strap} \
    brk \
    {c CR3 strap} [list g CRSG $WPC $WNC $yCK narrow] {c CR2 rail N} [list g CLB $WPC $WNC $yCK narrow] {c CR1 vdd} \
]

# --- Metal1 lines in the gap: C_S, D_b, C_R
ox::rect m1 [ox::colx FKG] [expr {$yj-0.08}] [ox::colx PSG] [expr {$yj+0.08}]
ox::rect m1 [ox::colx DB] [expr {$yj-0.08}] [ox::colx ERG] [expr {$yj+0.08}]
ox::rect m1 [ox::colx PRG] [expr {$yj-0.08}] [ox::colx FKRG] [expr {$yj+0.08}]
# --- 0.59: S_b, Q_N, C_R
ox::m1v ISG $yI $Y(1); ox::m1v SBB $Y(1) 3.00; ox::m1v QUG $yU $Y(1)
ox::track $Y(1) {ISG SBA SBB SBC QUG}
ox::m1v QKG $yK $Y(1); ox::m1v N2 $Y(1) 3.00
ox::track $Y(1) {QKG N3 N2}
ox::m1v PRG $yj $Y(1)
ox::track $Y(1) {PRG CR3 CR1}
# --- 1.02: C_S, Q, R_b
ox::m1v PSG $yj $Y(2)
ox::track $Y(2) {CS1 CS3 PSG}
ox::m1v Q2 $Y(2) 3.00; ox::m1v NKG $yK $Y(2)
ox::track $Y(2) {Q2 Q3 NKG}
ox::m1v NUG $yU $Y(2); ox::m1v RBB $Y(2) 3.00; ox::m1v IRG $yI $Y(2)
ox::track $Y(2) {NUG RBC RBB RBA IRG}
# --- 1.45: D (the pin on DIG)
ox::m1v ESG $yj $Y(d); ox::m1v DIG 0.55 $Y(d)
ox::track $Y(d) {ESG DIG}
# --- 1.98: S
ox::m1v NDG 1.45 $Y(s); ox::m1v CRSG $yCK $Y(s)
ox::track $Y(s) {SS KSG NDG CRSG}
# --- 2.41: R
ox::m1v CSRG $yCK $Y(r); ox::m1v QDG $yQD $Y(r)
ox::track $Y(r) {CSRG QDG KRG RR}
# --- 2.84: CLK (the pin on CLA)
ox::m1v CLA 0.55 $Y(ck); ox::m1v CLB $yCK $Y(ck)
ox::track $Y(ck) {CLA CLB}
# gate contacts that sit on their track: a Metal1 line over the gate meets the Metal1 area rule
ox::m1v KSG 1.20 $Y(s); ox::m1v KRG 1.80 $Y(r)
# --- pins
ox::pin D DIG 0.55 1.30 input signal
ox::pin CLK CLA 0.55 1.40 input signal
ox::m1v Q3 1.00 2.30
ox::pin Q Q3 0.70 2.30 output signal
ox::m1v N3 1.00 2.70
ox::pin Q_N N3 0.70 2.70 output signal
# internal net names (kept by extraction, for benches that probe them): the schematic's names
ox::netlabel D_b DB 1.2
ox::netlabel C_S CS3 1.2
ox::netlabel C_R CR3 1.2
ox::netlabel S_b SBA 1.0
ox::netlabel R_b RBA 1.0
ox::netlabel S SS 1.2
ox::netlabel R RR 1.2
