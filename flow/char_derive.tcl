# flow/char_derive.tcl -- figures from a t_DQ sweep, by METHOD.md's definitions (source it).
# Pure procs: no simulator, no files; unit-tested on synthetic curves (tests/t_char.tcl).
#
# A curve is a list of points {x tdq tcq} in ps, x = t_D,clk (positive: data before the clock),
# holding only points that captured.  t_DQ = x + t_CQ at every point (the bench measures all three
# at the DUT's pins; derive::consistent checks it).
#
#   derive::sort <curve>                  points by x ascending
#   derive::interp <curve> <x> ?col?      linear interpolation of column col (1 tdq, 2 tcq)
#   derive::plateau <curve>               t_CQ at the largest x (data long before the clock)
#   derive::flat <curve> ?tol?            1 if the last two points' t_CQ differ by < tol (ps)
#   derive::dq_min <curve>                {x tdq tcq} of the minimum of t_DQ (setup = its x)
#   derive::pushout_x <curve> <thr>       largest x at which t_CQ rises through thr (ps), "" if none
#   derive::delta <curve> <W> ?h?         Delta(W): max t_DQ in the best-placed window - t_DQ,min
#   derive::absorbed <curve> ?frac? ?h?   {W Delta(W)}: the largest W with Delta(W) <= frac*W
#   derive::place <curve> <W> ?h?         {a b} the best-placed window of width W (its t_D,clk range)
#   derive::eq_delay <dqmin> <delta> <W>  equivalent delay = t_DQ,min + Delta(W) - W
#   derive::envelope <c1> <c2>            worst of two curves (max t_DQ) on their common x range
#   derive::consistent <curve> ?tol?      max |tdq - (x + tcq)| over the curve
namespace eval derive {}

proc derive::sort {c} { return [lsort -real -index 0 $c] }

proc derive::interp {c x {col 1}} {
    set c [derive::sort $c]
    set n [llength $c]
    if {$n == 0} { error "empty curve" }
    if {$x <= [lindex $c 0 0]} { return [lindex $c 0 $col] }
    if {$x >= [lindex $c end 0]} { return [lindex $c end $col] }
    for {set i 1} {$i < $n} {incr i} {
        set x1 [lindex $c $i 0]
        if {$x <= $x1} {
            set x0 [lindex $c [expr {$i-1}] 0]; set y0 [lindex $c [expr {$i-1}] $col]; set y1 [lindex $c $i $col]
            if {$x1 == $x0} { return $y1 }
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
}

proc derive::plateau {c} { return [lindex [derive::sort $c] end 2] }
proc derive::flat {c {tol 0.5}} {
    set c [derive::sort $c]
    if {[llength $c] < 2} { return 0 }
    expr {abs([lindex $c end 2] - [lindex $c end-1 2]) < $tol}
}

proc derive::dq_min {c} {
    set best ""
    foreach p $c { if {$best eq "" || [lindex $p 1] < [lindex $best 1]} { set best $p } }
    return $best
}

# Walking from large x (data early) towards the failure point, the first x at which t_CQ reaches
# thr, interpolated between the two samples around the crossing.
proc derive::pushout_x {c thr} {
    set c [derive::sort $c]
    for {set i [expr {[llength $c]-1}]} {$i > 0} {incr i -1} {
        lassign [lindex $c $i] xa - ya
        lassign [lindex $c [expr {$i-1}]] xb - yb
        if {$ya < $thr && $yb >= $thr} {
            return [expr {$xa + ($xb - $xa) * ($thr - $ya) / ($yb - $ya)}]
        }
    }
    return ""
}

# the curve resampled on a uniform grid of step h over its x range: {x0 h values}
proc derive::grid {c h} {
    set c [derive::sort $c]
    set x0 [lindex $c 0 0]; set x1 [lindex $c end 0]
    set n [expr {int(floor(($x1 - $x0) / $h + 1e-9)) + 1}]
    set v {}; set i 1; set m [llength $c]
    for {set k 0} {$k < $n} {incr k} {
        set x [expr {$x0 + $k * $h}]
        while {$i < $m - 1 && [lindex $c $i 0] < $x} { incr i }
        set xa [lindex $c [expr {$i-1}] 0]; set xb [lindex $c $i 0]
        set ya [lindex $c [expr {$i-1}] 1]; set yb [lindex $c $i 1]
        if {$xb == $xa} { lappend v $yb } else {
            set t [expr {($x - $xa) / ($xb - $xa)}]
            if {$t < 0} { set t 0 } elseif {$t > 1} { set t 1 }
            lappend v [expr {$ya + ($yb - $ya) * $t}]
        }
    }
    return [list $x0 $h $v]
}

# Delta(W) for one W (windows on the sampled range only)
proc derive::delta {c W {h 0.25}} {
    lassign [derive::grid $c $h] x0 h v
    set k [expr {int(round($W / $h))}]
    set n [llength $v]
    if {$k >= $n} { return "" }
    set fmin [tcl::mathfunc::min {*}$v]
    set best ""
    for {set a 0} {$a + $k < $n} {incr a} {
        set m [tcl::mathfunc::max {*}[lrange $v $a [expr {$a+$k}]]]
        if {$best eq "" || $m < $best} { set best $m }
    }
    return [expr {$best - $fmin}]
}

# Absorbed skew: the largest W (multiple of h) with Delta(W) <= frac*W.  Delta grows with W, so
# the scan stops once Delta exceeds frac times the whole sampled range.  Returns {W Delta}.
proc derive::absorbed {c {frac 0.2} {h 0.25}} {
    lassign [derive::grid $c $h] x0 h v
    set n [llength $v]
    set fmin [tcl::mathfunc::min {*}$v]
    set m $v                     ;# m(a) = max of v over [a, a+k]
    set bestW 0.0; set bestD 0.0
    set limit [expr {$frac * ($n - 1) * $h}]
    for {set k 1} {$k < $n} {incr k} {
        set nm {}; set low ""
        for {set a 0} {$a + $k < $n} {incr a} {
            set y [lindex $v [expr {$a + $k}]]
            set ma [lindex $m $a]
            if {$y > $ma} { set ma $y }
            lappend nm $ma
            if {$low eq "" || $ma < $low} { set low $ma }
        }
        set m $nm
        set D [expr {$low - $fmin}]
        set W [expr {$k * $h}]
        if {$D <= $frac * $W + 1e-9} { set bestW $W; set bestD $D }
        if {$D > $limit} break
    }
    return [list $bestW $bestD]
}

# Where the best-placed window of width W lies on the t_D,clk axis (the first of equal ones):
# {a a+W}, "" when W is wider than the sampled range
proc derive::place {c W {h 0.25}} {
    lassign [derive::grid $c $h] x0 h v
    set k [expr {int(round($W / $h))}]
    set n [llength $v]
    if {$k >= $n} { return "" }
    set best ""; set at 0
    for {set a 0} {$a + $k < $n} {incr a} {
        set m [tcl::mathfunc::max {*}[lrange $v $a [expr {$a+$k}]]]
        if {$best eq "" || $m < $best} { set best $m; set at $a }
    }
    return [list [expr {$x0 + $at * $h}] [expr {$x0 + ($at + $k) * $h}]]
}

proc derive::eq_delay {dqmin delta W} { return [expr {$dqmin + $delta - $W}] }

proc derive::envelope {c1 c2} {
    set c1 [derive::sort $c1]; set c2 [derive::sort $c2]
    set lo [expr {max([lindex $c1 0 0], [lindex $c2 0 0])}]
    set hi [expr {min([lindex $c1 end 0], [lindex $c2 end 0])}]
    set xs {}
    foreach p [concat $c1 $c2] { set x [lindex $p 0]; if {$x >= $lo && $x <= $hi} { lappend xs $x } }
    set out {}
    foreach x [lsort -real -unique $xs] {
        set a [derive::interp $c1 $x 1]; set b [derive::interp $c2 $x 1]
        if {$a >= $b} { lappend out [list $x $a [expr {$a - $x}]] } else { lappend out [list $x $b [expr {$b - $x}]] }
    }
    return $out
}

proc derive::consistent {c} {
    set e 0.0
    foreach p $c { lassign $p x d q; set e [expr {max($e, abs($d - ($x + $q)))}] }
    return $e
}
