# Lab 6 layout: transmission-gate master-slave D flip-flop with active-low asynchronous reset
# RESET_B, positive edge, at drive $drive (1: one output finger, 2: two): the subcell of the
# resettable synchronisers.  Sourced by ox_dfrtg_<drive>.tcl, which sets `drive`.
# Our own drawing on flow/template.tcl, in the style of lab 1's dfftg_layout.tcl (the kit's
# sg13g2_dfrbp_1 read for its function only).  Nets as in ox_dfrtg_<drive>.sch:
#   CLK -> cn -> cp; D -TG(open CLK low)-> m1; m2 = NAND(m1, RESET_B); clocked feedback
#   m2 -> m1 (drives CLK high); m2 -TG(open CLK high)-> s1; s1 -> s2; clocked NAND(s2, RESET_B)
#   -> s1 (drives CLK low); s1 -> Q.
# Master NAND  VB1 | M1G | NB | RBG1 | NC : P  VDD m1 m2 RB VDD (parallel), N  VSS m1 . RB m2 (series);
#   m2 joins NB (P) and NC (N) by a Metal1 jog under RBG1 at y 1.60.
# Slave NAND   S1 | FB2C | SC1 | S2G | SC2 | RBG2 | SC3 : P  s1 cp fs_p s2 VDD RB fs_p,
#   N  s1 cn . s2 . RB VSS (three in series); fs_p joins SC1 and SC3 by a Metal1 jog at y 2.42
#   under SC2's VDD contacts.
# RESET_B reaches RBG1 on Metal2/Metal3 at y 2.98 (above its gate contact) and RBG2 at y 1.89
# (where the clock tracks have ended), joined in Metal3.
set Y(cn_top) 2.37; set Y(cp) 1.89; set Y(cn_bot) 1.41; set Y(dtp) 2.98; set Y(dtn) 0.69
set WP 0.64; set WN 0.42
set OG {g OG 1.12 0.74 1.60}
if {$drive == 1} {
    set out [list brk {c Q strap} $OG {c VC rail}]
} else {
    set out [list brk {c VD rail} {g OG2 1.12 0.74 1.60} grid {c Q strap} $OG {c VC rail}]
}
set ogs [lsearch -all -inline -glob $out {g OG*}]
ox::begin ox_dfrtg_$drive
ox::columns 0.26 [list \
    {c cpA strap} [list g CNG $WP $WN $Y(cn_bot)] {c VA rail} [list g CLKG $WP $WN 1.19 narrow] {c cnA strap} \
    brk \
    {c D strap} [list s TG1 $WP $WN $Y(cp) $Y(cn_bot)] {c M1 strap} \
    [list s FB1C $WP $WN $Y(cn_top) $Y(cp)] [list g M2G $WP $WN 1.19] {c VB1 rail} \
    [list g M1G $WP $WN $Y(cn_top)] {c NB open P} [list g RBG1 $WP $WN $Y(cn_top)] {c NC vdd} \
    brk \
    {c M2 strap} [list s TG2 $WP $WN $Y(cn_top) $Y(cp)] {c S1 strap} \
    [list s FB2C $WP $WN $Y(cp) $Y(cn_bot)] {c SC1 open P} [list g S2G $WP $WN 1.65] {c SC2 rail P} \
    [list g RBG2 $WP $WN $Y(cp)] {c SC3 vss} \
    {*}$out [list g S1G $WP $WN 1.60] {c S2 strap} \
]
# clocks
ox::track $Y(cn_top) {cnA FB1C TG2}
ox::track $Y(cp)     {cpA TG1 FB1C TG2 FB2C}
ox::track $Y(cn_bot) {CNG cnA TG1 FB2C}
# latch nets: gate contacts reach their track with a Metal1 line
ox::m1v M1G $Y(cn_top) $Y(dtp); ox::m1v S1G 1.60 $Y(dtp)
foreach g $ogs { ox::m1v [lindex $g 1] 1.60 $Y(dtp) }
ox::m1v M2G 1.19 $Y(dtn);       ox::m1v S2G 1.65 $Y(dtn)
ox::track $Y(dtp) {M1 M1G}
ox::track $Y(dtp) [list S1 S1G {*}[lmap g $ogs {lindex $g 1}]]
ox::track $Y(dtn) {M2G NC M2}
ox::track $Y(dtn) {S2G S2}
# m2: NB's PMOS contacts down, across RBG1, up to NC's NMOS contacts (Metal1 jog at y 1.60)
set jl [expr {[ox::colx NB] - 0.08}]; set jr [expr {[ox::colx NC] + 0.08}]
ox::m1v NB 1.52 2.70; ox::m1v NC 0.60 1.68
ox::rect m1 $jl 1.52 $jr 1.68
# fs_p: SC1's PMOS contacts to SC3's, a Metal1 jog at y 2.42 under SC2's VDD contacts
set jl [expr {[ox::colx SC1] - 0.08}]; set jr [expr {[ox::colx SC3] + 0.08}]
ox::m1v SC1 2.34 2.70; ox::m1v SC3 2.34 2.70
ox::rect m1 $jl 2.34 $jr 2.50
# RESET_B: RBG1's gate contact up to a Via1/Via2 stack at y 2.98, RBG2's stack on its gate
# contact at y 1.89, joined in Metal3
ox::m1v RBG1 $Y(cn_top) $Y(dtp)
set xr1 [ox::colx RBG1]; set xr2 [ox::colx RBG2]
ox::via12 $xr1 $Y(dtp) up
ox::via12 $xr2 $Y(cp) up
ox::m3path [list $xr1 $Y(dtp) $xr2 $Y(dtp) $xr2 $Y(cp)]
# pins
ox::m1v CLKG 0.55 1.19
ox::pin CLK CLKG 0.55 1.31 input signal 0.04
ox::pin D D 0.70 3.10 input signal
ox::pin RESET_B RBG1 2.52 3.10 input signal
ox::pin Q Q 0.70 3.10 output signal
