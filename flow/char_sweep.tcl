# flow/char_sweep.tcl -- the t_DQ sweep of METHOD.md on one netlist at one corner.
#
# usage: tclsh flow/char_sweep.tcl -netlist <spice> -cell <cell> -corner tt|ss|ff -out <dir>
#                                  [-quick 1] [-j <processes>] [-lab <n_name>] [-edge rise|fall]
#                                  [-latency <edges>] [-probe <internal net>]
# -lab: whose stimulus tables (tests/cases/<n_name>/char_*.txt); default the cell's lab when it
# has them, else 1_dfftg (char::lab_of).  -edge: the DUT's active clock edge; default the cell's lab(edge) (labs/*/<cell>.sch), else rise.
# -latency L (a synchroniser): Q is timed from the L-th edge after the capturing one (see judge).
# -probe <net>: time that internal net of the DUT instead of Q (a synchroniser's first stage).
# Prints "RESULT <name> <value>" lines (times in ps) and writes them to <dir>/sweep_<corner>.txt,
# the curves to <dir>/tdq_<corner>.txt ("r|f x t_DQ t_CQ" per captured point, x = t_D,clk).
# Errors: one line "ERROR: char_sweep: <reason>", exit 1.
#
# How: one fixture deck per corner (flow/char_fixture.tcl) is written once; each ngspice process
# includes it and runs a .control loop over its share of points (alterparam + reset + tran), so a
# round of points costs one process per core.  Rounds: (1) a coarse sweep of the ideal offset for
# rising and falling data and a coarse hold sweep; (2..) halving the step between neighbours where
# t_CQ is above its plateau (the bend) down to fine_step, multisection of the failure point down to
# fail_res and of the hold boundary down to hold_res.  Stimulus numbers: tests/cases/<lab>/char_sweep.txt.
# Definitions of the figures: flow/char_derive.tcl (METHOD.md).
#
# Rising data ("r"): D 0->1, Q rises; falling data ("f"): D 1->0.  Edge 1 of the clock loads the
# old value, edge 2 is measured.  Hold ("h" points): D takes the new value offset_max before edge 2
# and changes back hb after it; it passes when Q keeps the new value and t_CQ <= (1+pushout) x plateau.
namespace eval sweep {
    variable here [file dirname [file normalize [info script]]]
}
source [file join $::sweep::here char_fixture.tcl]
source [file join $::sweep::here char_derive.tcl]

proc sweep::nproc {} {
    if {[catch {exec nproc} n] || ![string is integer -strict $n]} { set n 2 }
    return $n
}

# Prepare the sweep of one context: window times (seconds) and the fixture file.
proc sweep::setup {ctx quick} {
    set sw [dict get $ctx sweep]; set c [dict get $ctx corner]
    set s [char::tget $sw scale $c]
    set p [dict create quick $quick scale $s]
    foreach k {t_edge1 clk_high t_edge2 t_after offset_max offset_min hold_min hold_max} {
        dict set p $k [expr {[char::tget $sw $k $c] * $s}]
    }
    foreach k {fine_step fail_res hold_res bend_tol pushout tstep} {
        dict set p $k [char::tget $sw $k $c $quick]
    }
    foreach k {coarse_step hold_step} { dict set p $k [expr {[char::tget $sw $k $c $quick] * $s}] }
    set vdd [dict get $ctx vdd]; set r [dict get $ctx ramp]
    set e1 [expr {[dict get $p t_edge1]*1e-12}]; set e2 [expr {[dict get $p t_edge2]*1e-12}]
    set hi [expr {[dict get $p clk_high]*1e-12}]
    # latency L > 1 (a synchroniser): L edges load the old value into every stage, the next one
    # (edge L+1) is the measured, capturing edge and L-1 more follow, one period apart;
    # Q is timed from the last one.  t_edge2 becomes the capturing edge.
    # With L > 1 the period is doubled and the clock high for half of it: the sweep's short first
    # pulse barely reaches VDD at the DUT and does not load every stage (ox_sync2_2, C extraction).
    set L [dict get $ctx latency]
    set per [expr {$e2 - $e1}]
    if {$L > 1} { set per [expr {2*$per}]; set hi [expr {$per/2.0}] }
    set e2 [expr {$e1 + $L*$per}]
    dict set p t_edge2 [expr {$e2*1e12}]
    set el [expr {$e2 + ($L - 1)*$per}]
    dict set p t_last [expr {$el*1e12}]
    set tstop [expr {$el + [dict get $p t_after]*1e-12}]
    dict set p tstop $tstop
    set F char::fmt
    set clk "PWL(0 0"
    for {set k 0} {$k < 2*$L} {incr k} {
        set e [expr {$e1 + $k*$per}]
        append clk " [$F $e] 0 [$F [expr {$e+$r}]] $vdd"
        if {$k < 2*$L - 1} { append clk " [$F [expr {$e+$hi}]] $vdd [$F [expr {$e+$hi+$r}]] 0" }
    }
    append clk ")"
    set d "PWL(0 {d0} {tdd} {d0} {tdd+tr} {d1} {tdb} {d1} {tdb+tr} {d0})"
    set deck [char::header $ctx "t_DQ sweep fixture: [dict get $ctx cell] at [dict get $ctx corner]"]
    lappend deck ".param d0=0 d1=$vdd tdd=[$F [expr {$e2 - 300e-12}]] tdb=[$F [expr {$tstop + 1e-9}]] tr=[$F $r]"
    lappend deck {*}[char::circuit $ctx $clk $d]
    set fx [file join [dict get $ctx dir] fixture_[dict get $ctx corner].cir]
    set f [open $fx w]; puts $f [join $deck \n]; close $f
    dict set p fixture $fx
    return $p
}

# Control lines of one point: {id dir mode off hb}, times in ps (ideal offsets).
proc sweep::control {ctx p pt} {
    lassign $pt id dir mode off hb
    set vdd [dict get $ctx vdd]; set vh [expr {$vdd/2.0}]
    set e2 [expr {[dict get $p t_edge2]*1e-12}]
    set tstop [dict get $p tstop]
    if {$dir eq "r"} { set d0 0; set d1 $vdd; set edge rise } else { set d0 $vdd; set d1 0; set edge fall }
    set tdd [expr {$e2 - $off*1e-12}]
    set tdb [expr {$mode eq "h" ? $e2 + $hb*1e-12 : $tstop + 1e-9}]
    set F char::fmt
    set l {}
    lappend l "alterparam d0=$d0" "alterparam d1=$d1" "alterparam tdd=[$F $tdd]" "alterparam tdb=[$F $tdb]" "reset"
    lappend l "tran [dict get $p tstep]p [$F $tstop]"
    foreach v {tc td tb tq qe c1 c2 d1 d2 tl} { lappend l "let $v=-1" }
    set L [dict get $ctx latency]
    # the DUT's active clock edge (edge L+1 of the ideal clock; mirrored for a falling-edge cell)
    set ce [char::cedge $ctx]
    lappend l "meas tran tc when v(clk_dut)=$vh $ce=[expr {$L + 1}]"
    lappend l "meas tran td when v(d_dut)=$vh cross=1"
    if {$mode eq "h"} { lappend l "meas tran tb when v(d_dut)=$vh cross=2" }
    # the output timed: Q, or the probed internal net; from the last clock edge (latency)
    set out [expr {[dict get $ctx probe] eq "" ? "q" : "probe"}]
    lappend l "meas tran tl when v(clk_dut)=$vh $ce=[expr {2*$L}]"
    lappend l "meas tran tq when v($out)=$vh $edge=last"
    lappend l "meas tran qe find v($out) at=[$F [expr {$tstop - 1e-12}]]"
    # 20-80 % slews at the DUT's pins (CLK edge 2, the D edge), for the kit-Liberty index
    set lo [expr {0.2*$vdd}]; set hi [expr {0.8*$vdd}]
    if {$ce eq "rise"} {
        lappend l "meas tran c1 when v(clk_dut)=$lo rise=[expr {$L + 1}]" "meas tran c2 when v(clk_dut)=$hi rise=[expr {$L + 1}]"
    } else {
        lappend l "meas tran c1 when v(clk_dut)=$hi fall=[expr {$L + 1}]" "meas tran c2 when v(clk_dut)=$lo fall=[expr {$L + 1}]"
    }
    if {$dir eq "r"} {
        lappend l "meas tran d1 when v(d_dut)=$lo rise=1" "meas tran d2 when v(d_dut)=$hi rise=1"
    } else {
        lappend l "meas tran d1 when v(d_dut)=$hi fall=1" "meas tran d2 when v(d_dut)=$lo fall=1"
    }
    lappend l "echo PT $id \$&tc \$&td \$&tb \$&tq \$&qe \$&c1 \$&c2 \$&d1 \$&d2 \$&tl"
    lappend l "destroy all"
    return $l
}

# Run a list of points spread over nproc processes; returns dict id -> {tc td tb tq qe} (s, V).
proc sweep::run {ctx p pts nproc tag progress} {
    variable round
    if {![info exists round]} { set round 0 }
    incr round
    set chunks {}
    for {set k 0} {$k < $nproc} {incr k} { lappend chunks {} }
    set k 0
    foreach pt $pts { lset chunks $k [concat [lindex $chunks $k] [list $pt]]; set k [expr {($k+1) % $nproc}] }
    set jobs {}; set k 0
    foreach ch $chunks {
        if {![llength $ch]} continue
        set deck [list "* sweep points ($tag round $round part $k)" ".include [dict get $p fixture]" ".control" "set noaskquit" "set num_threads=1"]
        foreach pt $ch { lappend deck {*}[sweep::control $ctx $p $pt] }
        lappend deck "quit" ".endc" ".end"
        lappend jobs ${tag}_r${round}_$k $deck
        incr k
    }
    set out [char::run_jobs $jobs $nproc [dict get $ctx dir] $progress [llength $pts]]
    set res [dict create]
    dict for {name txt} $out {
        foreach line [split $txt \n] {
            if {[regexp {^PT (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)} $line -> id tc td tb tq qe c1 c2 d1 d2 tl]} {
                dict set res $id [list $tc $td $tb $tq $qe $c1 $c2 $d1 $d2 $tl]
            }
        }
    }
    foreach pt $pts {
        if {![dict exists $res [lindex $pt 0]]} {
            set log [file join [dict get $ctx dir] [lindex $jobs 0].log]
            set why [lindex [regexp -inline -nocase {[^\n]*error[^\n]*} [lindex $out 1]] 0]
            error "ngspice gave no result for point [lindex $pt 0] ($why; logs in [dict get $ctx dir])"
        }
    }
    return $res
}

# One point's figures from its measurements: dict ok x tdq tcq (ps) hb (measured D-back - CLK).
# t_CQ is from the last clock edge (edge 2 unless latency > 1); t_DQ = t_D,clk + t_CQ, i.e. the
# D-to-Q delay less the latency's whole clock periods (the same as t(Q) - t(D) for a flop).
proc sweep::judge {ctx pt m} {
    lassign $pt id dir mode off hb
    lassign $m tc td tb tq qe c1 c2 d1 d2 tl
    set vdd [dict get $ctx vdd]
    set good [expr {$dir eq "r" ? $qe > 0.8*$vdd : $qe < 0.2*$vdd}]
    set ok [expr {$good && $tc > 0 && $td > 0 && $tl > 0 && $tq > $tl && $tq > $td}]
    set r [dict create ok $ok x "" tdq "" tcq "" hb "" sclk "" sd ""]
    if {$c1 > 0 && $c2 > 0} { dict set r sclk [expr {($c2 - $c1)*1e12}] }
    if {$d1 > 0 && $d2 > 0} { dict set r sd [expr {($d2 - $d1)*1e12}] }
    if {$tc > 0 && $td > 0} { dict set r x [expr {($tc - $td)*1e12}] }
    if {$ok} {
        dict set r tcq [expr {($tq - $tl)*1e12}]
        dict set r tdq [expr {($tq - $tl + $tc - $td)*1e12}]
    }
    if {$mode eq "h" && $tb > 0 && $tc > 0} { dict set r hb [expr {($tb - $tc)*1e12}] }
    return $r
}

proc sweep::progress {t0 done total} {
    variable last
    set now [clock milliseconds]
    if {![info exists last] || $now - $last > 2000 || $done == $total} {
        set last $now
        puts stderr [format "  sweep: %d/%d points of this round, %.1f s" $done $total [expr {($now - $t0)/1000.0}]]
    }
}

# The whole adaptive sweep of one context.  Returns dict with curves, holds and figures.
proc sweep::sweep {ctx quick nproc {verbose 1}} {
    set p [sweep::setup $ctx $quick]
    set t0 [clock milliseconds]
    set prog [expr {$verbose ? [list sweep::progress $t0] : ""}]
    # state: S(dir) = dict off -> judged point; H(dir) = dict hb -> judged point
    array set S {r {} f {}}; array set H {r {} f {}}; array set SL {clk {} r {} f {}}
    set n 0
    set pts {}
    # data directions timed (ctx dirs: r f, or r alone for a cell whose data pin is a reset release)
    set dirs [expr {[dict exists $ctx dirs] ? [dict get $ctx dirs] : {r f}}]
    foreach dir $dirs {
        for {set o [dict get $p offset_max]} {$o >= [dict get $p offset_min] - 1e-9} {set o [expr {$o - [dict get $p coarse_step]}]} {
            lappend pts [list s[incr n] $dir s [format %.4f $o] ""]
        }
        for {set h [dict get $p hold_min]} {$h <= [dict get $p hold_max] + 1e-9} {set h [expr {$h + [dict get $p hold_step]}]} {
            lappend pts [list h[incr n] $dir h [format %.4f [dict get $p offset_max]] [format %.4f $h]]
        }
    }
    set rounds 0; set total 0
    while {[llength $pts] && $rounds < 12} {
        incr rounds; incr total [llength $pts]
        set res [sweep::run $ctx $p $pts $nproc [dict get $ctx corner] $prog]
        foreach pt $pts {
            lassign $pt id dir mode off hb
            set j [sweep::judge $ctx $pt [dict get $res $id]]
            if {$mode eq "s"} { dict set S($dir) $off $j } else { dict set H($dir) $hb $j }
        }
        # next round's points
        set pts {}
        foreach dir $dirs {
            set offs [lsort -real -decreasing [dict keys $S($dir)]]
            set okl {}; set fail ""
            foreach o $offs { if {[dict get $S($dir) $o ok]} { lappend okl $o } else { set fail $o; break } }
            if {![llength $okl]} { error "no capture at all for [expr {$dir eq "r" ? "rising" : "falling"}] data (see [dict get $ctx dir])" }
            set plat [dict get $S($dir) [lindex $okl 0] tcq]
            # failure bracket
            if {$fail ne ""} {
                set lo $fail; set hi [lindex $okl end]
                if {$hi - $lo > [dict get $p fail_res]} {
                    foreach f {0.25 0.5 0.75} { lappend pts [list s[incr n] $dir s [format %.4f [expr {$lo + $f*($hi-$lo)}]] ""] }
                }
            }
            # the bend: halve a step while linear interpolation over it may be off by more
            # than bend_tol (estimated from the change of slope to its neighbours: h*|ds|/4), down to
            # fine_step; the steps next to the minimum of t_DQ always go down to fine_step
            set xs [lsort -real [lmap o $okl {dict get $S($dir) $o x}]]
            set ys [lmap o [lsort -real $okl] {dict get $S($dir) $o tdq}]
            set os [lsort -real $okl]
            set m [llength $os]
            set slopes {}
            for {set i 0} {$i < $m - 1} {incr i} {
                set dx [expr {[lindex $xs $i+1] - [lindex $xs $i]}]
                lappend slopes [expr {$dx > 0 ? ([lindex $ys $i+1] - [lindex $ys $i]) / $dx : 0}]
            }
            set imin [lsearch -exact $ys [tcl::mathfunc::min {*}$ys]]
            for {set i 0} {$i < $m - 1} {incr i} {
                set h [expr {[lindex $os $i+1] - [lindex $os $i]}]
                if {$h <= [dict get $p fine_step] + 1e-6} continue
                set ds 0.0
                if {$i > 0} { set ds [expr {max($ds, abs([lindex $slopes $i] - [lindex $slopes $i-1]))}] }
                if {$i < $m - 2} { set ds [expr {max($ds, abs([lindex $slopes $i+1] - [lindex $slopes $i]))}] }
                set near [expr {$i >= $imin - 1 && $i <= $imin}]
                if {$near || $h * $ds / 4.0 > [dict get $p bend_tol]} {
                    lappend pts [list s[incr n] $dir s [format %.4f [expr {([lindex $os $i] + [lindex $os $i+1])/2.0}]] ""]
                }
            }
            # hold boundary (pass needs Q kept and t_CQ within the pushout of this direction's plateau)
            set hs [lsort -real -decreasing [dict keys $H($dir)]]
            set pass {}; set hfail ""
            foreach h $hs {
                set j [dict get $H($dir) $h]
                if {[dict get $j ok] && [dict get $j tcq] <= (1 + [dict get $p pushout]) * $plat} { lappend pass $h } else { set hfail $h; break }
            }
            if {[llength $pass] && $hfail ne ""} {
                set lo $hfail; set hi [lindex $pass end]
                if {$hi - $lo > [dict get $p hold_res]} {
                    foreach f {0.25 0.5 0.75} { lappend pts [list h[incr n] $dir h [format %.4f [dict get $p offset_max]] [format %.4f [expr {$lo + $f*($hi-$lo)}]]] }
                }
            }
            set HP($dir) $pass; set HF($dir) $hfail
        }
    }
    set secs [expr {([clock milliseconds] - $t0)/1000.0}]
    # ---- figures
    set R [dict create]
    foreach dir $dirs {
        set offs [lsort -real -decreasing [dict keys $S($dir)]]
        set curve {}
        foreach o $offs {
            set j [dict get $S($dir) $o]
            if {[dict get $j sclk] ne ""} { lappend SL(clk) [dict get $j sclk] }
            if {[dict get $j sd] ne ""} { lappend SL($dir) [dict get $j sd] }
        }
        foreach o $offs {
            set j [dict get $S($dir) $o]
            if {![dict get $j ok]} break
            lappend curve [list [dict get $j x] [dict get $j tdq] [dict get $j tcq]]
        }
        set curve [derive::sort $curve]
        set C($dir) $curve
        # the ideal offset of the t_DQ minimum (for the pattern bench)
        set best ""
        foreach o $offs { set j [dict get $S($dir) $o]; if {![dict get $j ok]} break; if {$best eq "" || [dict get $j tdq] < [dict get $S($dir) $best tdq]} { set best $o } }
        dict set R opt_off_$dir $best
        set plat [derive::plateau $curve]
        set mn [derive::dq_min $curve]
        set pu [derive::pushout_x $curve [expr {(1 + [dict get $p pushout]) * $plat}]]
        dict set R clk_q_$dir $plat
        dict set R flat_$dir [derive::flat $curve]
        dict set R setup_$dir [lindex $mn 0]
        dict set R dq_min_$dir [lindex $mn 1]
        dict set R tcq_at_setup_$dir [lindex $mn 2]
        dict set R setup10_$dir $pu
        dict set R fail_$dir [lindex $curve 0 0]
        dict set R tcq_min_$dir [tcl::mathfunc::min {*}[lmap q $curve {lindex $q 2}]]
        dict set R consistency_$dir [derive::consistent $curve]
        if {[llength $HP($dir)]} {
            dict set R hold_$dir [dict get $H($dir) [lindex $HP($dir) end] hb]
        } else { dict set R hold_$dir "" }
        dict set R hold_open_$dir [expr {$HF($dir) eq ""}]
    }
    # one direction timed: the figures of the other are its copy
    foreach {a b} {r f f r} {
        if {$a ni $dirs} {
            set C($a) $C($b); set HP($a) $HP($b); set HF($a) $HF($b)
            dict for {k v} $R { if {[string match *_$b $k]} { dict set R [string range $k 0 end-1]$a $v } }
        }
    }
    set env [derive::envelope $C(r) $C(f)]
    set mn [derive::dq_min $env]
    lassign [derive::absorbed $env 0.2 0.25] W D
    set R2 [dict create]
    dict set R2 clk_q_ps [expr {max([dict get $R clk_q_r], [dict get $R clk_q_f])}]
    dict set R2 setup_ps [lindex $mn 0]
    dict set R2 dq_min_ps [lindex $mn 1]
    dict set R2 tcq_at_setup_ps [lindex $mn 2]
    set s10 [lmap d {r f} {dict get $R setup10_$d}]
    dict set R2 setup10_ps [expr {"" in $s10 ? "" : max([lindex $s10 0], [lindex $s10 1])}]
    dict set R2 fail_ps [expr {max([dict get $R fail_r], [dict get $R fail_f])}]
    set hl [lmap d {r f} {dict get $R hold_$d}]
    dict set R2 hold_ps [expr {"" in $hl ? "" : max([lindex $hl 0], [lindex $hl 1])}]
    dict set R2 sampling_window_ps [expr {[dict get $R2 hold_ps] eq "" || [dict get $R2 setup10_ps] eq "" ? "" : [dict get $R2 setup10_ps] + [dict get $R2 hold_ps]}]
    dict set R2 absorbed_skew_ps $W
    dict set R2 skew_delta_ps $D
    dict set R2 eq_delay_ps [derive::eq_delay [lindex $mn 1] $D $W]
    set tmin [expr {min([dict get $R tcq_min_r], [dict get $R tcq_min_f])}]
    dict set R2 tcq_min_ps $tmin
    dict set R2 min_padding_ps [expr {[dict get $R2 hold_ps] eq "" ? "" : [dict get $R2 hold_ps] - $tmin}]
    dict set R2 clkq_mismatch_ps [expr {abs([dict get $R clk_q_r] - [dict get $R clk_q_f])}]
    foreach k [dict keys $R] { dict set R2 ${k}_ps [dict get $R $k] }
    foreach k {flat_r flat_f hold_open_r hold_open_f} { dict unset R2 ${k}_ps; dict set R2 $k [dict get $R $k] }
    dict set R2 slew_fo4_ps [expr {[dict get $ctx slew]*1e12}]
    dict set R2 clock_edge [dict get $ctx edge]
    # pin slews (20-80 %), median over the points: CLK active edge (edge 2), D rising, D falling
    foreach {k a} {slew_clk_pin_ps clk slew_d_r_pin_ps r slew_d_f_pin_ps f} {
        set sl [lsort -real $SL($a)]; dict set R2 $k [lindex $sl [expr {[llength $sl]/2}]]
    }
    dict set R2 points $total
    dict set R2 rounds $rounds
    dict set R2 sweep_s $secs
    return [dict create figures $R2 curves [list r $C(r) f $C(f)] envelope $env params $p]
}

proc sweep::fmtv {v} { expr {[string is double -strict $v] && ![string is integer -strict $v] ? [format %.2f $v] : $v} }

# Write <dir>/sweep_<corner>.txt (RESULT lines) and <dir>/tdq_<corner>.txt (curves).
proc sweep::write {ctx s} {
    set dir [dict get $ctx dir]; set c [dict get $ctx corner]
    set lines {}
    dict for {k v} [dict get $s figures] { lappend lines "RESULT $k [sweep::fmtv $v]" }
    set f [open [file join $dir sweep_$c.txt] w]; puts $f [join $lines \n]; close $f
    set f [open [file join $dir tdq_$c.txt] w]
    puts $f "# [dict get $ctx cell] [dict get $ctx corner] [dict get $ctx netlist]: dir t_D,clk t_DQ t_CQ (ps)"
    dict for {dir cv} [dict get $s curves] { foreach q $cv { puts $f "$dir [format {%.3f %.3f %.3f} {*}$q]" } }
    close $f
    return $lines
}

# ---- command line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    proc fail {msg} { puts stderr "ERROR: char_sweep: $msg"; exit 1 }
    array set opt {-quick 0 -j 0 -lab "" -edge "" -latency 1 -probe ""}
    if {[llength $argv] % 2} { fail "usage: tclsh flow/char_sweep.tcl -netlist <spice> -cell <cell> -corner tt|ss|ff -out <dir> \[-quick 1\] \[-j N\]" }
    foreach {k v} $argv {
        if {$k ni {-netlist -cell -corner -out -quick -j -lab -edge -latency -probe}} { fail "unknown option $k" }
        set opt($k) $v
    }
    foreach k {-netlist -cell -corner -out} { if {![info exists opt($k)]} { fail "missing $k" } }
    if {$opt(-j) <= 0} { set opt(-j) [sweep::nproc] }
    set t0 [clock milliseconds]
    if {[catch {
        set ctx [char::context $opt(-netlist) $opt(-cell) $opt(-corner) $opt(-out) $opt(-lab) \
                     [dict create edge $opt(-edge) latency $opt(-latency) probe $opt(-probe)]]
        set s [sweep::sweep $ctx $opt(-quick) $opt(-j)]
        set lines [sweep::write $ctx $s]
    } msg]} { fail $msg }
    foreach l $lines { puts $l }
    puts "RESULT wall_s [format %.1f [expr {([clock milliseconds] - $t0)/1000.0}]]"
    exit 0
}
