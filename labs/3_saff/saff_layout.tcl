# Lab 3 layout: improved sense-amplifier-based flip-flop (im-SAFF, Nikolic et al. JSSC 2000),
# rising edge.  Sourced by ox_saff_1.tcl.  Magic Tcl layout, built on flow/template.tcl.
# Nets as in ox_saff_1.sch:
#   D_b = NOT D (local inverter); stage one (StrongARM): S_b/R_b precharged by MP_PS/MP_PR (CLK),
#   cross-coupled MP_XS/MN_XS (R_b) and MP_XR/MN_XR (S_b), input pair MN_DS (D: ns-nt) and MN_DR
#   (D_b: nr-nt), clock foot MN_CK (two fingers, nt-VSS), always-on MN_SH (gate VDD) between ns
#   and nr; stage two: S = NOT S_b, R = NOT R_b; Q up by MP_QU (S_b), down by MN_QD (R); Q_N up
#   by MP_NU (R_b), down by MN_ND (S); keepers Q_N -> Q (MP_QK2/MP_QK1 gated by R, MN_QK2/MN_QK1
#   gated by S_b) and Q -> Q_N (MP_NK2/MP_NK1 by S, MN_NK2/MN_NK1 by R_b).
#
# Segments, left to right:  [D inverter]  [stage one]  [MN_SH]  [S, R inverters]
#                           [Q: MP_QU/MN_QD finger, MP_QU + MN_QK1, keepers, MN_QD + MP_QK1]
#                           [Q_N: the mirror image]
# Stage one shares its columns: the precharge PMOS sit over the clock foot fingers (gate CLK, the
# two joined by Metal1 in the gap over the VDD/VSS column), the cross-coupled pairs are full gates
# at both ends, the input devices are NMOS-only gates.
#
# Metal2 tracks (y, um), one net per y over any x (planned by hand; x order of the columns):
#   0.59  D_b (inverter -> MN_DR), then S (S inverter -> latch)
#   1.02  D (pin -> MN_DS), then nr (stage one -> MN_SH), then R (R inverter -> latch)
#   1.45  nt (the two foot contacts), then Q_N (latch)
#   1.98  R_b (stage one -> R inverter -> latch)
#   2.41  ns (stage one -> MN_SH), then Q (latch): between the two sense nodes, which would
#         otherwise run side by side over 10 um (their coupling slows the decision)
#   2.84  S_b (stage one -> S inverter -> latch)
# Gate contacts sit in the gap (narrow pads) and reach their track with a Metal1 line over the gate.
set Y(1) 0.59; set Y(2) 1.02; set Y(3) 1.45; set Y(4) 1.98; set Y(5) 2.41; set Y(6) 2.84
# Device widths (um, gate length 0.13 um), as in the schematic.  A variable set before this file is
# sourced wins (sizing experiments).
foreach {k v} [list \
    WPDI 0.64 WNDI 0.42   WPX 0.30 WNX 0.96   WPC 1.0 WCK 0.96   WNI 0.96   WSH 0.30 \
    WPI 0.84 WNI2 0.64   WPU1 1.0 WND1 0.64   WPU2 1.2 WND2 0.96   WK 0.30] {
    if {![info exists $k]} { set $k $v }
}
# WPDI/WNDI D inverter; WPX/WNX cross-coupled pairs; WPC precharge PMOS and WCK clock foot (per
# finger, two fingers); WNI input pair; WSH the always-on shorting NMOS; WPI/WNI2 S and R
# inverters; WPU1/WND1 output finger of the split column, WPU2 (MP_QU over MN_QK1) and WND2
# (MN_QD under MP_QK1) the other output finger; WK keeper devices.
# R inverter gate contact: above the R_b via (1.98), below its PMOS
set yIR [expr {min(2.30, 3.30 - $WPI - 0.29)}]
# switches for the lab's damaged copies (tests/cases/3_saff): short 0 leaves out MN_SH (the
# always-on device between ns and nr); swapq 1 puts the Q pin on the Q_N strap and Q_N on the Q strap
if {![info exists short]} { set short 1 }
if {![info exists swapq]} { set swapq 0 }
set sh [expr {$short ? [list {c NS2 open N} [list gn SHG $WSH 1.50] {c NR2 open N}] : {}}]

ox::begin ox_saff_1
ox::columns 0.54 [list \
    {c DB strap} [list g DIG $WPDI $WNDI 1.50 narrow] {c V1 rail} \
    brk \
    {c SB strap} [list g XSG $WPX $WNX 2.30 narrow] {c C1 vdd} [list gn DSG $WNI 1.85 thin] \
    {c C2 open} grid [list g CKA $WPC $WCK 2.00 narrow] {c C3 rail} [list g CKB $WPC $WCK 2.00 narrow] {c C4 open} \
    [list gn DRG $WNI 1.85 thin] {c C5 vdd} [list g XRG $WPX $WNX 2.20 narrow] {c RB strap} \
    brk \
    {*}$sh \
    {*}[expr {$short ? "brk" : ""}] \
    {c SS strap} [list g ISG $WPI $WNI2 2.00 narrow] {c V4 rail} [list g IRG $WPI $WNI2 $yIR narrow] {c RR strap} \
    brk \
    grid {c Q1 strap} [list s QSP $WPU1 $WND1 1.97 1.47 thin] {c V5 rail} [list g QUG $WPU2 $WK 1.70 narrow] \
    {c Q2 open P} [list g QKG $WK $WK $Y(3)] {c Q3 open N} [list g QDG $WK $WND2 1.85 narrow] \
    {c V6 rail} \
    [list g NDG $WK $WND2 1.85 narrow] {c N3 open N} [list g NKG $WK $WK $Y(5)] {c N2 open P} \
    [list g NUG $WPU2 $WK 1.55 narrow] {c V7 rail} [list s NSP $WPU1 $WND1 $Y(4) 1.47 thin] grid {c QN1 strap} \
]

# --- D inverter and stage one
ox::m1v DIG 0.55 1.50
ox::track $Y(2) {DIG DSG}
ox::m1v DSG 1.85 $Y(2)
ox::track $Y(1) {DB DRG}
ox::m1v DRG 1.85 $Y(1)
# CLK: the two foot gates joined in the gap over the VDD/VSS column
ox::rect m1 [ox::colx CKA] 1.92 [ox::colx CKB] 2.08
# nt: the two foot contacts
ox::m1v C2 1.00 $Y(3); ox::m1v C4 1.00 $Y(3)
ox::track $Y(3) {C2 C4}
# ns, nr: stage one -> MN_SH
ox::m1v C1 1.00 $Y(5)
if {$short} {
    ox::m1v NS2 0.60 $Y(5)
    ox::track $Y(5) {C1 NS2}
    ox::track $Y(2) {C5 NR2}
    # MN_SH gate to VDD
    ox::m1v SHG 1.50 3.60
}
# S_b and R_b
ox::m1v XSG 2.30 $Y(4)
ox::m1v XRG 2.20 $Y(6)
ox::m1v C2 $Y(6) 3.00
ox::m1v C4 $Y(4) 3.00
ox::m1v ISG 2.00 $Y(6)
ox::m1v IRG $yIR $Y(4)
# --- stage two
ox::m1v QSP 1.97 $Y(6)
ox::m1v QUG 1.70 $Y(6)
ox::m1v NUG 1.55 $Y(4)
# the R_b via sits on the split gate's PMOS contact: a full pad under it
ox::square m1 [ox::colx NSP] $Y(4) 0.30
ox::track $Y(6) {SB C2 XRG ISG QSP QUG}
ox::track $Y(4) {XSG C4 RB IRG NUG NSP}
ox::m1v QSP 1.47 $Y(2)
ox::m1v QDG 1.85 $Y(2)
ox::track $Y(2) {RR QSP QDG}
ox::m1v NSP 1.47 $Y(1)
ox::m1v NDG 1.85 $Y(1)
ox::track $Y(1) {SS NDG NSP}
# Q and Q_N
ox::m1v Q2 $Y(5) 3.00
ox::m1v Q3 1.00 $Y(5)
ox::track $Y(5) {Q1 Q2 Q3 NKG}
ox::m1v N3 1.00 $Y(3)
ox::m1v N2 $Y(3) 3.00
ox::track $Y(3) {QKG N3 N2 QN1}
# --- pins
ox::pin D DIG 0.55 1.35 input signal
ox::m1v CKA 0.55 2.00
ox::pin CLK CKA 0.55 1.40 input signal
# a Metal2 landing for the router on the free stretch of track 1.02 over CKA (between the D and
# the nr/R segments): the Metal1 pin alone is boxed in by tracks 0.59 and 1.45 (the block's router
# found no access point, DRT-0073); the stub is pin geometry in the LEF (flow/lef.tcl)
ox::via CKA $Y(2)
set x [ox::colx CKA]
ox::rect m2 [expr {$x-0.35}] [expr {$Y(2)-$ox::m2w/2.0}] [expr {$x+0.35}] [expr {$Y(2)+$ox::m2w/2.0}]
set qs [expr {$swapq ? {QN1 Q1} : {Q1 QN1}}]
ox::pin Q [lindex $qs 0] 0.70 3.10 output signal
ox::pin Q_N [lindex $qs 1] 0.70 3.10 output signal
# internal net names (kept by extraction, for benches that probe them): the schematic's names
ox::netlabel D_b DB 2.2
ox::netlabel S_b SB 1.6
ox::netlabel R_b RB 1.6
ox::netlabel S SS 1.6
ox::netlabel R RR 1.6
