# flow/bench_meta.tcl -- metastability bench: the resolution time constant tau and T0 of a flop
# (or of a synchroniser's first stage) from ngspice, a first measurement.
#
# usage: tclsh flow/bench_meta.tcl -netlist <spice> -cell <cell> -out <dir>
#          [-probe <internal net>] [-corners "tt ss"] [-rounds <n>] [-j <processes>] [-lab 1_dfftg]
#          [-fit "<excess_min_ps> <delta_min_s>"] [-refit 1]
#   -probe   the net timed (a synchroniser's first-stage output, lab(probe) in lab.tcl); Q if none
#   -refit 1   no simulation: the fit again on the points of an earlier run (meta_points_<corner>.txt)
#   -fit none  no fit (only the multisection: the suite's quick check of one real point)
#   -rounds  multisection rounds (default 16: the bracket ends near 1e-4 fs with j = 2); each
#            round runs j points inside the bracket
# Writes <dir>/meta_<corner>.txt (RESULT lines) and <dir>/meta_points_<corner>.txt, prints the
# RESULT lines.  Errors: "ERROR: bench_meta: <reason>", exit 1.
#
# Method.  The METHOD.md fixture of the t_DQ sweep (flow/char_sweep.tcl, same FO4 drivers and
# loads), rising data (D 0->1) at clock edge 2.  The data-to-clock offset is multisected between
# an offset that captures (the new value settles on the timed net) and one that fails (the old
# value stays), j points per round, so the bracket shrinks by j+1 each round.  Near the boundary
# the master latch starts near its metastable point and the timed output resolves later and later:
#     t_CQ(delta) = a - tau * ln(delta),   delta = offset - offset* (capture side, s),
# offset* = the middle of the final bracket.  tau and a come from a least-squares line of t_CQ on
# ln(delta) over the points whose t_CQ exceeds the plateau (t_CQ with the data long before the
# clock) by at least excess_min (default 100 ps at tt, scaled with the corner like the sweep's
# window: closer to the plateau the curve still bends out of it) and whose delta is at least
# delta_min (default 1e-15 s, both corners: ox_sync2_1 at tt follows the log law to 2.7e-15 s
# (residual 3.6 ps) and leaves it by 100 ps at 3e-16 s, the simulator's own resolution).  The
# fit range is reported as the delta range and t_CQ range actually used, with the number of
# points and the largest residual.
# T0: the arrival window that leaves the output unresolved t_r after its normal clk-to-Q (the
# plateau) is w(t_r) = 2 delta = T0 exp(-t_r/tau), so T0 = 2 exp((a - plateau)/tau) (two-sided: the
# failing side is taken as the mirror of the capturing one, a stated assumption of this first
# measurement).  Then MTBF = exp(t_r/tau) / (T0 f_clk f_data), t_r the resolution time the next
# stage leaves (period - its setup - this clk-to-Q).  t0_edge_ps is the same with t counted from
# the clock edge (T0 exp(plateau/tau)).
# Simulator settings for these points: reltol 1e-6, abstol 1e-15, vntol 1e-9, step 1 ps.
namespace eval meta {
    variable here [file dirname [file normalize [info script]]]
}
source [file join $::meta::here char_sweep.tcl]

# Least-squares line y = a + b x. Returns dict a b r2 maxres n.
proc meta::line {xs ys} {
    set n [llength $xs]
    if {$n < 3} { error "fit: $n points, need at least 3" }
    set sx 0.0; set sy 0.0
    foreach x $xs y $ys { set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}] }
    set mx [expr {$sx/$n}]; set my [expr {$sy/$n}]
    set sxx 0.0; set sxy 0.0; set syy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x-$mx)**2}]; set sxy [expr {$sxy + ($x-$mx)*($y-$my)}]; set syy [expr {$syy + ($y-$my)**2}]
    }
    if {$sxx <= 0} { error "fit: all points at one x" }
    set b [expr {$sxy/$sxx}]; set a [expr {$my - $b*$mx}]
    set mr 0.0
    foreach x $xs y $ys { set mr [expr {max($mr, abs($y - $a - $b*$x))}] }
    set r2 [expr {$syy > 0 ? $sxy*$sxy/($sxx*$syy) : 1.0}]
    return [dict create a $a b $b r2 $r2 maxres $mr n $n]
}

# Fit tau and T0 on capture-side points {delta_s tcq_ps}: the points with
# tcq - plateau >= excess_min (ps) and delta >= delta_min (s).  Returns dict tau_ps a_ps t0_ps r2
# maxres_ps n delta_lo_s delta_hi_s tcq_lo_ps tcq_hi_ps.
proc meta::fit {pts plateau excess_min delta_min} {
    set xs {}; set ys {}; set ds {}
    foreach p $pts {
        lassign $p d t
        if {$d <= 0} continue
        set e [expr {$t - $plateau}]
        if {$e < $excess_min || $d < $delta_min} continue
        lappend xs [expr {log($d)}]; lappend ys $t; lappend ds $d
    }
    set L [meta::line $xs $ys]
    set tau [expr {-[dict get $L b]}]
    if {$tau <= 0} { error "fit: t_CQ does not grow as delta shrinks (slope [dict get $L b] ps per e-fold)" }
    set a [dict get $L a]
    # T0 = 2 exp((a - plateau)/tau), a and tau in ps, delta in s: T0 in s -> ps
    set t0 [expr {2.0 * exp(($a - $plateau)/$tau) * 1e12}]
    set t0e [expr {2.0 * exp($a/$tau) * 1e12}]
    return [dict create tau_ps $tau a_ps $a t0_ps $t0 t0_edge_ps $t0e r2 [dict get $L r2] maxres_ps [dict get $L maxres] n [dict get $L n] \
        delta_lo_s [tcl::mathfunc::min {*}$ds] delta_hi_s [tcl::mathfunc::max {*}$ds] \
        tcq_lo_ps [tcl::mathfunc::min {*}$ys] tcq_hi_ps [tcl::mathfunc::max {*}$ys]]
}

# The bench's own sweep parameters: the sweep's fixture with a longer window and a finer step.
proc meta::setup {ctx} {
    set p [sweep::setup $ctx 0]
    set s [dict get $p scale]
    dict set p tstop [expr {[dict get $p tstop] + 1500e-12*$s}]
    dict set p tstep 1
    return $p
}

# Run offsets (ps, ideal) in parallel, one job each; returns list of {off ok tcq x} (ps).
proc meta::points {ctx p offs nproc tag} {
    set jobs {}; set k 0
    foreach o $offs {
        set deck [list "* metastability point ($tag $k)" ".include [dict get $p fixture]" \
            ".options reltol=1e-6 abstol=1e-15 vntol=1e-9" ".control" "set noaskquit" "set num_threads=1"]
        # the data edge at full precision (the sweep writes 6 digits: 1 fs at this time scale)
        set tdd [format %.17g [expr {[dict get $p t_edge2]*1e-12 - $o*1e-12}]]
        set ctl [lmap l [sweep::control $ctx $p [list m$k r s [format %.15g $o] ""]] {
            expr {[string match "alterparam tdd=*" $l] ? "alterparam tdd=$tdd" : $l}
        }]
        lappend deck {*}$ctl "quit" ".endc" ".end"
        lappend jobs ${tag}_$k $deck
        incr k
    }
    set out [char::run_jobs $jobs $nproc [dict get $ctx dir]]
    set res {}; set k 0
    foreach o $offs {
        set txt [dict get $out ${tag}_$k]
        if {![regexp -line {^PT m\d+ (.*)$} $txt -> m]} { error "ngspice gave no result for offset $o ps (see [dict get $ctx dir]/${tag}_$k.log)" }
        set j [sweep::judge $ctx [list m$k r s $o ""] $m]
        lappend res [list $o [dict get $j ok] [dict get $j tcq] [dict get $j x]]
        incr k
    }
    return $res
}

# Plateau, boundary and bracket from the points {off ok tcq x} of a multisection
proc meta::bracket {pts} {
    set hi ""; set lo ""; set top ""
    foreach q $pts {
        lassign $q o ok t
        if {$top eq "" || $o > [lindex $top 0]} { set top $q }
        if {$ok && ($hi eq "" || $o < $hi)} { set hi $o }
    }
    foreach q $pts { lassign $q o ok; if {!$ok && $o < $hi && ($lo eq "" || $o > $lo)} { set lo $o } }
    return [dict create plateau_ps [lindex $top 2] offset_star_ps [expr {($hi + $lo)/2.0}] bracket_ps [expr {$hi - $lo}]]
}

# Multisection of the capture boundary.  Returns dict plateau_ps offset_star_ps bracket_ps points
# (list of {off ok tcq x}, every point run).
proc meta::bisect {ctx rounds nproc {verbose 1}} {
    set p [meta::setup $ctx]
    set hi [dict get $p offset_max]; set lo [dict get $p offset_min]
    set c [dict get $ctx corner]
    set all [meta::points $ctx $p [list $hi $lo] $nproc ${c}_m0]
    lassign [lindex $all 0] - okh plat
    lassign [lindex $all 1] - okl
    if {!$okh} { error "no capture with the data [format %.0f $hi] ps before the clock" }
    if {$okl} { error "still captures with the data [format %.0f [expr {-$lo}]] ps after the clock" }
    for {set r 1} {$r <= $rounds} {incr r} {
        set offs {}
        for {set i 1} {$i <= $nproc} {incr i} { lappend offs [expr {$lo + ($hi - $lo)*$i/($nproc + 1.0)}] }
        set pts [meta::points $ctx $p $offs $nproc ${c}_m$r]
        lappend all {*}$pts
        foreach q $pts { lassign $q o ok; if {$ok} { set hi [expr {min($hi, $o)}] } }
        foreach q $pts { lassign $q o ok; if {!$ok && $o > $lo && $o < $hi} { set lo $o } }
        if {$verbose} {
            set last [lsort -real -index 0 [lmap q $pts {expr {[lindex $q 1] ? $q : [continue]}}]]
            set tq [expr {[llength $last] ? [format %.1f [lindex $last 0 2]] : "-"}]
            puts stderr [format "  meta %s round %2d: bracket %.3g ps, latest capture t_CQ %s ps" $c $r [expr {$hi - $lo}] $tq]
        }
        if {$hi - $lo <= 0} break
    }
    return [dict merge [meta::bracket $all] [dict create points $all scale [dict get $p scale]]]
}

# The whole bench at one corner: bisection, fit.  Returns RESULT dict and the points.
proc meta::corner {ctx rounds nproc fitwin {refit ""}} {
    if {$refit eq ""} {
        set B [meta::bisect $ctx $rounds $nproc]
    } else {
        set B [dict merge [meta::bracket $refit] [dict create points $refit scale [dict get [sweep::setup $ctx 0] scale]]]
    }
    meta::write_points $ctx [dict get $B points]
    set plat [dict get $B plateau_ps]; set os [dict get $B offset_star_ps]
    set s [dict get $B scale]
    set cap {}
    foreach q [dict get $B points] {
        lassign $q o ok t
        if {$ok && $o > $os} { lappend cap [list [expr {($o - $os)*1e-12}] $t] }
    }
    set R [dict create plateau_ps $plat offset_star_ps $os bracket_ps [dict get $B bracket_ps] \
        tcq_max_ps [tcl::mathfunc::max {*}[lmap q $cap {lindex $q 1}]] points [llength [dict get $B points]] \
        latest_tcq_ps [lindex [lsort -real -index 0 $cap] 0 1]]
    if {$fitwin ne "none"} {
        lassign $fitwin emin dmin
        set F [meta::fit $cap $plat [expr {$emin*$s}] $dmin]
        dict set R fit_excess_min_ps [expr {$emin*$s}]
        dict set R fit_delta_min_s $dmin
        set R [dict merge $R $F]
    }
    return [dict create figures $R capture $cap points [dict get $B points]]
}

proc meta::write_points {ctx pts} {
    set c [dict get $ctx corner]
    set f [open [file join [dict get $ctx dir] meta_points_$c.txt] w]
    puts $f "# [dict get $ctx cell] $c: every point (offset ps ideal, captured, t_CQ ps of [expr {[dict get $ctx probe] eq "" ? "Q" : [dict get $ctx probe]}], t_D,clk ps)"
    foreach q $pts { puts $f [join [lmap v $q {expr {$v eq "" ? "-" : $v}}] " "] }
    close $f
}
proc meta::read_points {file} {
    if {![file isfile $file]} { error "no earlier points: $file" }
    set f [open $file]; set pts {}
    foreach l [split [read $f] \n] {
        if {[regexp {^#|^cap |^$} $l]} continue
        lappend pts [lmap v $l {expr {$v eq "-" ? "" : $v}}]
    }
    close $f
    return $pts
}

# ---- command line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    proc fail {msg} { puts stderr "ERROR: bench_meta: $msg"; exit 1 }
    array set opt {-corners {tt ss} -rounds 16 -j 2 -lab 1_dfftg -probe "" -fit {100 1e-15} -refit 0}
    if {[llength $argv] % 2} { fail "options come in pairs (see flow/bench_meta.tcl)" }
    foreach {k v} $argv {
        if {$k ni {-netlist -cell -out -probe -corners -rounds -j -lab -fit -refit}} { fail "unknown option $k" }
        set opt($k) $v
    }
    foreach k {-netlist -cell -out} { if {![info exists opt($k)]} { fail "missing $k" } }
    set t0 [clock milliseconds]
    foreach c $opt(-corners) {
        if {[catch {
            set ctx [char::context $opt(-netlist) $opt(-cell) $c $opt(-out) $opt(-lab) [dict create probe $opt(-probe)]]
            set old [expr {$opt(-refit) ? [meta::read_points [file join [dict get $ctx dir] meta_points_$c.txt]] : ""}]
            set M [meta::corner $ctx $opt(-rounds) $opt(-j) $opt(-fit) $old]
        } msg]} { fail "$c: $msg" }
        set dir [dict get $ctx dir]
        set f [open [file join $dir meta_points_$c.txt] a]
        puts $f "# capture side: delta (s) from offset* [dict get $M figures offset_star_ps] ps, t_CQ (ps)"
        foreach q [lsort -real -decreasing -index 0 [dict get $M capture]] { puts $f "cap [format %.6g [lindex $q 0]] [format %.3f [lindex $q 1]]" }
        close $f
        set lines {}
        dict set M figures corner $c
        dict set M figures probe [expr {$opt(-probe) eq "" ? "Q" : $opt(-probe)}]
        dict set M figures wall_s [format %.1f [expr {([clock milliseconds] - $t0)/1000.0}]]
        dict for {k v} [dict get $M figures] {
            lappend lines "RESULT $k [expr {[string is double -strict $v] && ![string is integer -strict $v] ? [format %.6g $v] : $v}]"
        }
        set f [open [file join $dir meta_$c.txt] w]; puts $f [join $lines \n]; close $f
        puts [join $lines \n]
    }
    exit 0
}
