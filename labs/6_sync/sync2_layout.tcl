# Lab 6 layout: two-flop synchroniser ox_sync2_<drive> from two lab-1 flops ox_dfftg_<drive>,
# placed as subcells side by side (their signed-off GDS, unchanged).  Sourced by
# ox_sync2_<drive>.tcl, which sets `drive`.
# Wiring in Metal3 (the flops use Metal1/Metal2): first-stage Q -> second-stage D, and the two
# CLK pins joined.  Landing heights are where each flop's Metal2 leaves room:
#   Q strap between its latch tracks (y 2.0); D strap above its clock tracks (y 2.85);
#   CLK pin below its clock tracks (y 0.80).
set ff ox_dfftg_$drive
ox::begin ox_sync2_$drive
set w [ox::place $ff 0]
ox::place $ff $w
lassign [ox::pinxy $ff Q] xq yq
lassign [ox::pinxy $ff D] xd yd
lassign [ox::pinxy $ff CLK] xc yc
# first stage Q -> second stage D: the shortest path, nothing else on the net
ox::via12 $xq 2.0
ox::via12 [expr {$w + $xd}] 2.85
ox::m3path [list $xq 2.0 [expr {$w + $xd}] 2.0 [expr {$w + $xd}] 2.85]
# clock to both stages
ox::via12 $xc 0.80 down
ox::via12 [expr {$w + $xc}] 0.80 down
ox::m3path [list $xc 0.80 [expr {$w + $xc}] 0.80]
ox::subpin D $ff 0 input signal
ox::subpin CLK $ff 0 input signal
ox::subpin Q $ff $w output signal
