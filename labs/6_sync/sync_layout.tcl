# Lab 6 layout: N-flop synchroniser ox_sync<stages>_<drive> from N lab-1 flops ox_dfftg_<drive>,
# placed as subcells side by side (their signed-off GDS, unchanged).  Sourced by
# ox_sync<stages>_<drive>.tcl, which sets `stages` and `drive`.
# Wiring in Metal3 (the flops use Metal1/Metal2): each stage's Q -> the next stage's D, and all
# CLK pins joined.  Landing heights are where each flop's Metal2 leaves room:
#   Q strap between its latch tracks (y 2.0); D strap above its clock tracks (y 2.85);
#   CLK pin below its clock tracks (y 0.80).
# Resettable variants (ox_sync2r_<drive>.tcl, ox_rsync_<drive>.tcl) also set `name` (the cell),
# `flop` (the subcell family: ox_dfrtg, with RESET_B) and `tieD` (1: the first stage's D tied
# high, no D pin).  RESET_B: each flop's own Metal3 reset line (y 2.98, from its RESET_B gate
# column) is joined to the next flop's by a Metal3 bus at y 3.45.  tieD: a tie-high of our own at
# the left edge (3 sites, a cross-coupled pair: PMOS with gate ta drives th high, NMOS with gate th
# holds ta low), th to the first stage's D on Metal2 at y 2.98 (left of its latch tracks), so that
# no gate sits on the rail and D's net is not the VDD port.
if {$stages < 2} { error "sync_layout: a synchroniser has at least 2 stages (got $stages)" }
if {![info exists flop]} { set flop ox_dfftg }
if {![info exists name]} { set name ox_sync${stages}_$drive }
if {![info exists tieD]} { set tieD 0 }
set ff ${flop}_$drive
ox::begin $name
set x0s 0
if {$tieD} {
    ox::columns 0.26 {{c TV rail} {s TA 0.64 0.42 1.89 1.41} {c TO open}}
    # ta: the NMOS drain up to the PMOS gate contact (Metal1 at y 1.89); th: the PMOS drain, on
    # Metal2 down to the NMOS gate contact (y 1.41) and on to the first stage's D (below)
    ox::m1v TO 0.60 1.97
    ox::rect m1 [ox::colx TA] 1.81 [expr {[ox::colx TO] + 0.08}] 1.97
    ox::m1v TO 2.60 3.10
    # named, so that the R+C extraction joins the parent's th to the first stage's D
    ox::netlabel th TO 2.75
    ox::via TA 1.41
    ox::rect m2 [expr {[ox::colx TA] - 0.11}] 1.41 [expr {[ox::colx TA] + 0.11}] 3.09
    set x0s 1.44
}
set w [ox::place $ff $x0s]
for {set k 1} {$k < $stages} {incr k} { ox::place $ff [expr {$x0s + $k * $w}] }
lassign [ox::pinxy $ff Q] xq yq
lassign [ox::pinxy $ff D] xd yd
lassign [ox::pinxy $ff CLK] xc yc
# stage k's Q -> stage k+1's D: the shortest path, nothing else on the net
for {set k 0} {$k < $stages - 1} {incr k} {
    set x0 [expr {$x0s + $k * $w}]
    set x1 [expr {$x0 + $w}]
    ox::via12 [expr {$x0 + $xq}] 2.0
    ox::via12 [expr {$x1 + $xd}] 2.85
    ox::m3path [list [expr {$x0 + $xq}] 2.0 [expr {$x1 + $xd}] 2.0 [expr {$x1 + $xd}] 2.85]
}
# clock to every stage
for {set k 0} {$k < $stages} {incr k} { ox::via12 [expr {$x0s + $k * $w + $xc}] 0.80 down }
ox::m3path [list [expr {$x0s + $xc}] 0.80 [expr {$x0s + ($stages - 1) * $w + $xc}] 0.80]
if {$flop eq "ox_dfrtg"} {
    lassign [ox::pinxy $ff RESET_B] xr yr
    for {set k 0} {$k < $stages} {incr k} {
        set x [expr {$x0s + $k * $w + $xr}]
        ox::m3path [list $x 2.98 $x 3.45]
    }
    ox::m3path [list [expr {$x0s + $xr}] 3.45 [expr {$x0s + ($stages - 1) * $w + $xr}] 3.45]
    ox::subpin RESET_B $ff $x0s input signal
}
if {$tieD} {
    ox::via TO 2.98
    ox::via [expr {$x0s + $xd}] 2.98
    ox::rect m2 [expr {[ox::colx TA] - 0.11}] 2.87 [expr {$x0s + $xd}] 3.09
} else {
    ox::subpin D $ff $x0s input signal
}
ox::subpin CLK $ff $x0s input signal
ox::subpin Q $ff [expr {$x0s + ($stages - 1) * $w}] output signal
