# Lab 1 layout: transmission-gate master-slave D flip-flop, positive edge, at drive $drive
# (1: one output finger, 2: two).  Sourced by ox_dfftg_<drive>.tcl, which sets `drive`.
# Magic Tcl layout, built on flow/template.tcl.  Nets as in ox_dfftg_<drive>.sch:
#   CLK -> cn -> cp (clock inverters); D -TG(open CLK low)-> m1; m1 -> m2; clocked feedback
#   m2 -> m1 (drives CLK high); m2 -TG(open CLK high)-> s1; s1 -> s2; clocked feedback
#   s2 -> s1 (drives CLK low); s1 -> Q.
# Wiring: Metal2 tracks carry cn (two tracks), cp and the latch nets; Metal1 straps join P and N.
#
# Tracks (y, um): cn_top 2.37, cp 1.89, cn_bot 1.41 (split gates: pads 0.48 apart);
#                 latch nets over the PMOS row at 2.98 and over the NMOS row at 0.69.
set Y(cn_top) 2.37; set Y(cp) 1.89; set Y(cn_bot) 1.41; set Y(dtp) 2.98; set Y(dtn) 0.69
set WP 0.64; set WN 0.42
# output stage: x1 is its own segment Q|OG|VC shared with the slave inverter S1G; x2 has two
# fingers OG2|Q|OG, the first sharing the supply contact VB2 of the slave feedback (no break).
set OG {g OG 1.12 0.74 1.60}
if {$drive == 1} {
    set out [list brk {c Q strap} $OG {c VC rail}]
} else {
    set out [list {g OG2 1.12 0.74 1.60} grid {c Q strap} $OG {c VC rail}]
}
set ogs [lsearch -all -inline -glob $out {g OG*}]
ox::begin ox_dfftg_$drive
ox::columns 0.26 [list \
    {c cpA strap} [list g CNG $WP $WN $Y(cn_bot)] {c VA rail} [list g CLKG $WP $WN 1.19 narrow] {c cnA strap} \
    brk \
    {c D strap} [list s TG1 $WP $WN $Y(cp) $Y(cn_bot)] {c M1 strap} \
    [list s FB1C $WP $WN $Y(cn_top) $Y(cp)] [list g M2G $WP $WN 1.19] {c VB1 rail} \
    [list g M1G $WP $WN $Y(cn_top)] {c M2 strap} [list s TG2 $WP $WN $Y(cn_top) $Y(cp)] {c S1 strap} \
    [list s FB2C $WP $WN $Y(cp) $Y(cn_bot)] [list g S2G $WP $WN 1.65] {c VB2 rail} \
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
ox::track $Y(dtn) {M2G M2}
ox::track $Y(dtn) {S2G S2}
# pins
ox::m1v CLKG 0.55 1.19
ox::pin CLK CLKG 0.55 1.31 input signal 0.04
ox::pin D D 0.70 3.10 input signal
ox::pin Q Q 0.70 3.10 output signal
