# Lab 2 layout: semi-dynamic flip-flop (Klass) with conditional shutoff and keepers, drive $drive.
# Sourced by ox_sdff_<drive>.tcl, which sets `drive`.  Nets as in ox_sdff_<drive>.sch:
#   x (dynamic node), s = NAND(x, ckd), ckd = CLK delayed by two inverters (ckb between),
#   xb (keeper of x), n3/n2 (pull-down stack CLK-D-s), ns (NAND stack), Q, qb (keeper of Q),
#   no (output pull-down stack x-CLK).
# Segments: [x keeper | precharge + pull-down stack | NAND]  [clock delay]  [Q keeper | output]
# Metal2 tracks (y, um): x 1.65, CLK 2.08; over the PMOS row 2.98: s, ckb, Q; over the NMOS
# row 0.69: xb, ckd, qb.  Gate contacts next to a 0.74 um NMOS sit at 1.55 or higher (Cnt.e).
set Y(x) 1.65; set Y(clk) 2.08; set Y(dtp) 2.98; set Y(dtn) 0.69; set Y(lo) 1.55; set Y(hi) 2.37
set WP 0.64; set WN 0.42; set WS 0.74
set WOP [expr {1.12 * $drive}]; set WON [expr {0.74 * $drive}]
set weak {0.30 0.30}
# switches for the lab's damaged copies (tests/cases/2_sdff): keeper 0 leaves out the weak
# feedback of the x keeper; shutoff 0 ties the NAND's x input to VDD (no conditional shutoff)
if {![info exists keeper]}  { set keeper 1 }
if {![info exists shutoff]} { set shutoff 1 }
set kf [expr {$keeper ? [list [list g XBG {*}$weak $Y(lo) narrow l 0.26]] : {brk}}]
ox::begin ox_sdff_$drive
ox::columns 0.26 [list \
    {c XB strap} [list g XG $WP $WN $Y(x)] {c VK rail} {*}$kf \
    {c X strap} [list g CLK1 $WP $WS $Y(clk)] {c VX rail P} [list gn DG $WS $Y(x)] \
    [list gn SG $WS $Y(hi)] {c VS vss} [list g CKDG $WP $WN $Y(lo) narrow] {c VN rail P} \
    [list g XG2 $WP $WN $Y(x)] {c S strap} \
    brk \
    {c CKD strap} [list g CKBG $WP $WN $Y(hi)] {c VC rail} [list g CLK2 $WP $WN $Y(clk)] {c CKB strap} \
    brk \
    {c QB strap} [list g QG $WP $WN $Y(hi)] {c VQ rail} [list g QBG {*}$weak $Y(lo) narrow l 0.26] \
    {c Q strap} [list g OXG $WOP $WON $Y(x)] {c VO rail P} [list gn OCK $WON $Y(lo) narrow] {c VO2 rail N} \
]
# x and CLK
if {$shutoff} {
    ox::track $Y(x) {XG X XG2 OXG}
} else {
    ox::track $Y(x) {XG X OXG}
    ox::m1v XG2 $Y(x) 3.6
}
ox::m1v OCK $Y(lo) $Y(clk)
ox::track $Y(clk) {CLK1 CLK2 OCK}
# short nets: gate contacts reach their track with a Metal1 line
foreach {g y} [list SG $Y(hi) CKBG $Y(hi) QG $Y(hi)] { ox::m1v $g $y $Y(dtp) }
foreach g [expr {$keeper ? {XBG CKDG QBG} : {CKDG QBG}}] { ox::m1v $g $Y(lo) $Y(dtn) }
ox::track $Y(dtp) {SG VS S}
ox::track $Y(dtp) {CKBG CKB}
ox::track $Y(dtp) {QG Q}
if {$keeper} { ox::track $Y(dtn) {XB XBG} }
ox::track $Y(dtn) {CKDG CKD}
ox::track $Y(dtn) {QB QBG}
# internal nets named for the window and keeper benches (flow/bench_window.tcl)
ox::netlabel x X 1.2
ox::netlabel ckd CKD 1.2
ox::netlabel s S 1.2
ox::netlabel ckb CKB 1.2
# pins
ox::m1v DG 0.55 $Y(x)
ox::pin D DG 0.55 1.50 input signal
ox::m1v CLK2 0.55 $Y(clk)
ox::pin CLK CLK2 0.55 1.50 input signal
ox::pin Q Q 0.70 3.10 output signal
