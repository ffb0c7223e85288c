# Lab 4 layout: single-ended skew-tolerant flip-flop (STFF-SE), falling edge, drive $drive
# (1: one output finger, 2: two).  Sourced by ox_stffse_<drive>.tcl, which sets `drive`.
# Magic Tcl layout, built on flow/template.tcl.  Nets as in ox_stffse_<drive>.sch:
#   clock chain CLK -> clkb -> ck1 -> ck2 -> ck3 -> CKD (five inverters);
#   C_S = AOI21(CLK, CKD.S_b) (ap: its PMOS middle node, an: its NMOS stack node);
#   S_b: precharge (C_S), evaluation D over C_S (node en), keeper S over C_S (node kn) and weak
#   PMOS (S); S = NOT S_b; stage two: X pulled low by S, high by CLK + C_S (node xp); Y = NOT X,
#   feedback Y -> X through CLK (NMOS, node fn) and C_S (PMOS, node fp); Q = NOT X, Q_N = NOT Y.
#
# Segments, left to right:  [clock chain]  [AOI21]  [S_b: precharge, evaluation, keeper, S]
#                           [stage two: feedback, pull-up, pull-down]  [Q]  [Y, Q_N]
#
# Metal2 tracks (y, um), planned by hand so that no two nets share a y over the same x:
#   0.59  CKD                  (chain -> AOI)
#   1.02  C_S (AOI: strap -> its NMOS drain), then S (S inverter -> stage two)
#   1.45  CLK                  (pin -> AOI, stage two)
#   1.98  C_S                  (AOI -> precharge, evaluation, keeper, stage two)
#   2.41  S_b (AOI, keeper, S inverter), then Y (Y inverter -> feedback, Q_N)
#   2.84  ck1, ck3 (chain jumpers), ap (AOI PMOS), then X (stage two -> Y and Q inverters)
# Metal1 lines in the gap join a strap to a gate two columns away where no strap is in between
# (clkb, ck2, S, Y); the two S_b contacts of the precharge and keeper join over the PMOS row.
# Gate contacts next to a 1.0 um device sit where the gap allows (1.85..1.98) and reach their
# track with a Metal1 line over the gate.
set Y(ckd) 0.59; set Y(lo) 1.02; set Y(clk) 1.45; set Y(cs) 1.98; set Y(hi) 2.41; set Y(top) 2.84
# Device widths (um; gate length 0.13 um but LD for the first three delay inverters), as in the
# schematic; sized on the C extraction for skew absorption.  LD 0.30 (was 0.20): the longer CKD
# delay keeps the evaluation window open after C_S is up, so late data still pass at the same
# D-to-Q delay (the flat region): R+C, tt, quick sweep: absorbed skew 36.0 -> 110.5 ps, equivalent
# delay 445.5 -> 340.3 ps, minimum D-Q 474.4 -> 428.8 ps, hold 400.2 -> 392.5 ps, same 45 sites.
# A variable set before this file is sourced wins (sizing experiments).
foreach {k v} [list \
    WPI 0.64 WNI 0.42   LD 0.30 WPD 0.42 WND 0.30 WPD4 0.84 WND4 0.42 \
    WA1P 1.2 WA1N 0.42 WA2P 1.2 WA2N 0.96 WA3P 0.42 WA3N 0.96   WE 0.96   WPR 0.42   WK 0.30 \
    WPS 0.84 WNS 0.42   WPX 1.2 WNX [expr {$drive == 1 ? 0.64 : 0.42}]   WPY 0.64 WNY 0.42 \
    WPO 1.12 WNO 0.96] {
    if {![info exists $k]} { set $k $v }
}
# WPI/WNI clock input inverter; WPD/WND/LD delay inverters 1-3 (WPD4/WND4 the last, minimum
# length: a sharp CKD edge); WA1P..WA3N AOI21 (A1: CLK, A2: CKD, A3: S_b); WE evaluation stack;
# WPR precharge; WK keeper and feedback devices, WPS/WNS S inverter, WPX stage-two pull-up
# stack, WNX stage-two pull-down, WPY/WNY Y inverter, WPO/WNO Q and Q_N inverters (per finger).
set yo 1.85                           ;# gate contacts of the output inverters
# AOI21 gate contacts: centred in the gap left by its widest P and N devices
set yA [expr {round(50*(((0.48 + max($WA1N,$WA2N,$WA3N)) + 0.33 + (3.30 - max($WA1P,$WA2P,$WA3P)) - 0.29) / 2.0))/50.0}]
# other gate contacts that would sit on their track unless a wide device pushes them into the gap
set yD4 [expr {min(2.45, 3.30 - $WPD4 - 0.29)}]
set yIS [expr {min($Y(hi), 3.30 - $WPS - 0.29)}]
set yX2 [expr {min($Y(cs), 3.30 - $WPX - 0.29)}]

if {$drive == 1} {
    set qcols [list [list g QIG $WPO $WNO $yo narrow] grid {c QS strap}]
    set qncols [list [list g QNG $WPO $WNO $yo] grid {c QNS strap}]
} else {
    set qcols [list [list g QIG $WPO $WNO $yo narrow] grid {c QS strap} [list g QIG2 $WPO $WNO $yo narrow] {c VQ2 rail}]
    set qncols [list [list g QNG $WPO $WNO $yo] grid {c QNS strap} [list g QNG2 $WPO $WNO $yo narrow] {c VQN2 rail}]
}

ox::begin ox_stffse_$drive
ox::columns 0.54 [list \
    {c CKB strap} [list g CIG $WPI $WNI $Y(clk)] {c VA1 rail} [list g D1G $WPD $WND 2.10 l $LD] {c CK1 strap} \
    brk \
    {c CK2 strap} [list g D2G $WPD $WND 2.45 narrow l $LD] {c VA2 rail} [list g D3G $WPD $WND $Y(cs) l $LD] {c CK3 strap} \
    brk \
    {c CKD strap} [list g D4G $WPD4 $WND4 $yD4 narrow] {c VA3 rail} \
    brk \
    {c CSA strap} [list g A1G $WA1P $WA1N $yA narrow] {c APL vss} [list g A3G $WA3P $WA3N $yA narrow] {c VB rail P} \
    [list g A2G $WA2P $WA2N $yA narrow] {c APR open} \
    brk \
    {c VC0 rail} [list g PRG $WPR $WE $Y(cs)] {c SB1 open P} [list gn E1G $WE $yo] {c SB2 strap} \
    [list g KG $WK $WK 1.20] {c VC6 rail P} [list gn K2G $WK $Y(cs)] {c VC8 rail} \
    [list g ISG $WPS $WNS $yIS narrow] {c SS strap} \
    brk \
    {c XA strap} [list s F2G $WK $WK $Y(cs) $Y(clk)] [list g F1G $WK $WK $Y(hi)] {c VD3 rail} \
    [list gp X1G $WPX $Y(clk)] [list gp X2G $WPX $yX2] {c XB strap} [list gn XNG $WNX $Y(clk)] \
    {c VD8 rail} {*}$qcols \
    brk \
    {c YS strap} [list g YG $WPY $WNY 2.30 narrow] {c VD13 rail} {*}$qncols \
]

# --- clock chain: clkb and ck2 by Metal1 in the gap, ck1 and ck3 by Metal2 jumpers
ox::rect m1 [ox::colx CKB] 2.02 [ox::colx D1G] 2.18
ox::rect m1 [ox::colx CK2] 1.90 [ox::colx D3G] 2.06
ox::m1v D2G 2.45 $Y(top); ox::m1v D4G $yD4 $Y(top)
ox::track $Y(top) {CK1 D2G}
ox::track $Y(top) {CK3 D4G}
# --- AOI21: gate contacts reach their tracks
ox::m1v A1G $yA $Y(clk)
ox::m1v A3G $yA $Y(hi)
ox::m1v A2G $yA $Y(ckd)
ox::track $Y(ckd) {CKD A2G}
ox::track $Y(lo)  {CSA APR}
ox::track $Y(top) {APL APR}
# --- S_b: precharge contact and keeper strap joined over the PMOS row; S back to the keeper
ox::rect m1 [expr {[ox::colx SB1]-0.08}] 3.00 [expr {[ox::colx SB2]+0.08}] 3.16
ox::rect m1 [ox::colx KG] 1.12 [ox::colx SS] 1.28
ox::m1v ISG $yIS $Y(hi)
ox::track $Y(hi) {A3G SB2 ISG}
# --- stage two
ox::rect m1 [expr {[ox::colx XNG]-0.15}] $Y(lo) [expr {[ox::colx XNG]+0.15}] $Y(clk)
ox::track $Y(lo)  {SS XNG}
ox::track $Y(clk) {CIG A1G F2G X1G}
ox::m1v X2G $yX2 $Y(cs)
ox::track $Y(cs)  {CSA PRG K2G F2G X2G}
# outputs: X to the Q and Y inverters, Y to the feedback and the Q_N inverter(s)
set xg [list QIG YG]; set yg [list F1G YS]
if {$drive == 2} { lappend xg QIG2; lappend yg QNG2 }
foreach g $xg { ox::m1v $g [expr {$g eq "YG" ? 2.30 : $yo}] $Y(top) }
ox::track $Y(top) [list XA XB {*}$xg]
if {$drive == 2} { ox::m1v QNG2 $yo $Y(hi) }
ox::track $Y(hi) $yg
ox::rect m1 [ox::colx YS] [expr {$yo-0.08}] [ox::colx QNG] [expr {$yo+0.08}]
# --- pins
ox::m1v CIG 0.55 $Y(clk)
ox::pin CLK CIG 0.55 1.30 input signal
ox::m1v E1G 0.55 $yo
ox::pin D E1G 0.55 1.70 input signal
ox::pin Q QS 0.70 3.10 output signal
ox::pin Q_N QNS 0.70 3.10 output signal
# internal net names (kept by extraction, for benches that probe them): the schematic's names
ox::netlabel clkb CKB 1.2
ox::netlabel CKD CKD 1.2
ox::netlabel C_S CSA 1.2
ox::netlabel S_b SB2 1.2
ox::netlabel S SS 1.6
ox::netlabel X XA 1.2
ox::netlabel Y YS 1.2
