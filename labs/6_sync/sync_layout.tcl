# Lab 6 layout: N-flop synchroniser ox_sync<stages>_<drive> from N lab-1 flops ox_dfftg_<drive>,
# placed as subcells side by side (their signed-off GDS, unchanged).  Sourced by
# ox_sync<stages>_<drive>.tcl, which sets `stages` and `drive`.
# Wiring in Metal3 (the flops use Metal1/Metal2): each stage's Q -> the next stage's D, and all
# CLK pins joined.  Landing heights are where each flop's Metal2 leaves room:
#   Q strap between its latch tracks (y 2.0); D strap above its clock tracks (y 2.85);
#   CLK pin below its clock tracks (y 0.80).
if {$stages < 2} { error "sync_layout: a synchroniser has at least 2 stages (got $stages)" }
set ff ox_dfftg_$drive
ox::begin ox_sync${stages}_$drive
set w [ox::place $ff 0]
for {set k 1} {$k < $stages} {incr k} { ox::place $ff [expr {$k * $w}] }
lassign [ox::pinxy $ff Q] xq yq
lassign [ox::pinxy $ff D] xd yd
lassign [ox::pinxy $ff CLK] xc yc
# stage k's Q -> stage k+1's D: the shortest path, nothing else on the net
for {set k 0} {$k < $stages - 1} {incr k} {
    set x0 [expr {$k * $w}]
    set x1 [expr {$x0 + $w}]
    ox::via12 [expr {$x0 + $xq}] 2.0
    ox::via12 [expr {$x1 + $xd}] 2.85
    ox::m3path [list [expr {$x0 + $xq}] 2.0 [expr {$x1 + $xd}] 2.0 [expr {$x1 + $xd}] 2.85]
}
# clock to every stage
for {set k 0} {$k < $stages} {incr k} { ox::via12 [expr {$k * $w + $xc}] 0.80 down }
ox::m3path [list $xc 0.80 [expr {($stages - 1) * $w + $xc}] 0.80]
ox::subpin D $ff 0 input signal
ox::subpin CLK $ff 0 input signal
ox::subpin Q $ff [expr {($stages - 1) * $w}] output signal
