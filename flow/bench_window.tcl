# flow/bench_window.tcl -- evaluation-window and keeper benches of a pulse-window flip-flop
# (lab 2's semi-dynamic flip-flop; any cell whose window is set by a delayed clock node).
#
# Usage: tclsh flow/bench_window.tcl -netlist <spice> -cell <cell> -corner tt|ss|ff -out <dir>
#          -lab <n_name> -mode window|hold
#   window: the delayed clock node (lab(window) delayed, e.g. ckd) is cut from its own driver
#           (the devices gated by lab(window) driver, e.g. ckb) and driven instead by an ideal
#           ramp td after the DUT's CLK pin crosses 50% (with the pin's 20-80% slew); for each td of lab(window) steps (ps) the
#           bench evaluates with D=1 and checks that the dynamic node (lab(window) node, e.g. x)
#           is pulled below 10% of VDD before CLK falls.
#           Prints "STEP <td_ps> PASS|FAIL <V(node)/VDD>" and "RESULT window_fail <td list or none>".
#           -steps "<td> ..." replaces lab(window) steps (a finer sweep by hand).
#   delay:  the intact cell: the delay of its own delayed clock node (50% of the CLK pin rising to
#           50% of the node rising), to set beside the window sweep's failing steps.
#           Prints "RESULT own_delay_ps <ps>".
#   hold:   the clock is held in evaluation (high) for lab(hold) hold_us microseconds; D has
#           the value lab(hold) capture at the edge and the other one from lab(hold) release_ps later, so the
#           captured level of the dynamic node is left to its keeper; the node must stay within
#           lab(hold) limit (fraction of VDD: at most for a captured 1, whose node is low; at
#           least for a captured 0).  Prints "RESULT hold_max|hold_min <V/VDD>", "RESULT hold".
# The fixture (FO4 drivers, loads, supplies) is METHOD.md's, from flow/char_fixture.tcl.
set flow [file dirname [file normalize [info script]]]
source [file join $flow char_fixture.tcl]
source [file join $flow util.tcl]
proc fail {msg} { puts stderr "ERROR: bench_window: $msg"; exit 1 }

array set opt {-corner tt -mode window}
foreach {k v} $argv { set opt($k) $v }
foreach k {-netlist -cell -out -lab} { if {![info exists opt($k)]} { fail "missing $k" } }
set cfg [ox_lab_config [file join $char::root labs $opt(-lab) lab.tcl]]
foreach k {window hold} { if {![dict exists $cfg $k]} { fail "labs/$opt(-lab)/lab.tcl sets no lab($k)" } }
set W [dict get $cfg window]; set H [dict get $cfg hold]
if {[catch {char::context $opt(-netlist) $opt(-cell) $opt(-corner) $opt(-out) $opt(-lab)} ctx]} { fail $ctx }
set vdd [dict get $ctx vdd]
set ramp [dict get $ctx ramp]
set node [dict get $W node]
if {[info exists opt(-steps)]} { dict set W steps $opt(-steps) }

# ---- the DUT with its delayed-clock node cut from its driver and brought out as a port
proc cut_delayed {ctx delayed driver} {
    set f [dict get $ctx dutinc]
    set fh [open $f]; set lines [split [read $fh] \n]; close $fh
    set cell [dict get $ctx cell]
    set out {}; set insub 0; set cut 0
    foreach l $lines {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $l]} { set insub 1; lappend out "$l $delayed"; continue }
        if {$insub && [regexp -nocase {^\.ends} $l]} { set insub 0 }
        # a device "X<name> d g s b model ...": the driver's devices lose their output
        if {$insub && [regexp -nocase {^x} $l] && [lindex $l 2] eq $driver} {
            foreach i {1 3} {
                if {[lindex $l $i] eq $delayed} { set l [lreplace $l $i $i ${delayed}_cut]; incr cut }
            }
        }
        lappend out $l
    }
    if {$cut == 0} { error "no device gated by '$driver' drives '$delayed' in [file tail $f] (internal nets named in the layout?)" }
    set fh [open $f w]; puts $fh [join $out \n]; close $fh
    return $cut
}

set T 2e-9 ;# clock period of the benches' precharge/evaluate cycles
switch -- $opt(-mode) {
    window {
        if {[catch {cut_delayed $ctx [dict get $W delayed] [dict get $W driver]} e]} { fail $e }
        dict set ctx conn [list {*}[dict get $ctx conn] ckd_ideal]
        # (ckd_ideal: the cut node, driven by an ideal clock placed td after the CLK pin)
        set t1 [expr {$T}]
        set clk "PULSE(0 $vdd [char::fmt [expr {$t1 - $ramp/2}]] [char::fmt $ramp] [char::fmt $ramp] [char::fmt [expr {$T/2 - $ramp}]] [char::fmt $T])"
        set stop [char::fmt [expr {$t1 + $T/2}]]
        # 1. where the CLK pin crosses 50% (the ideal ckd is placed td after it) and its 20-80%
        set d [char::header $ctx "window bench: CLK pin timing"]
        lappend d {*}[char::circuit $ctx $clk "DC $vdd"] "Vck ckd_ideal 0 0"
        lappend d ".control" "tran 2p $stop"
        lappend d "meas tran t50 when v(clk_dut)=[expr {$vdd/2}] rise=1"
        lappend d "meas tran t20 when v(clk_dut)=[expr {0.2*$vdd}] rise=1"
        lappend d "meas tran t80 when v(clk_dut)=[expr {0.8*$vdd}] rise=1"
        lappend d "echo CLKPIN \$&t50 \$&t20 \$&t80" ".endc" ".end"
        if {[catch {char::run_jobs [list clkpin $d] 1 [dict get $ctx dir]} out]} { fail $out }
        if {![regexp {CLKPIN (\S+) (\S+) (\S+)} [dict get $out clkpin] -> t50 t20 t80]} { fail "CLK pin timing not measured ([dict get $ctx dir]/clkpin.log)" }
        set r [expr {($t80 - $t20) / 0.6}]
        # 2. one deck per delay step: ckd is an ideal ramp (the pin's 20-80% slew) td after the pin
        set jobs {}
        foreach td [dict get $W steps] {
            set t0 [expr {$t50 + $td*1e-12 - $r/2}]
            set d [char::header $ctx "window bench td=${td}ps"]
            lappend d {*}[char::circuit $ctx $clk "DC $vdd"]
            lappend d "Vck ckd_ideal 0 PULSE(0 $vdd [char::fmt $t0] [char::fmt $r] [char::fmt $r] [char::fmt [expr {$T/2 - $r}]] [char::fmt $T])"
            set ts [expr {$t1 + $T/2 - $ramp}]
            lappend d ".control" "tran 2p $stop"
            lappend d "meas tran vx find v(xdut.$node) at=[char::fmt $ts]"
            lappend d "echo WIN $td \$&vx" ".endc" ".end"
            lappend jobs win_$td $d
        }
        if {[catch {char::run_jobs $jobs [ox_nproc] [dict get $ctx dir]} out]} { fail $out }
        set bad {}
        foreach {name o} $out {
            if {![regexp {WIN (\S+) (\S+)} $o -> td v] || ![string is double -strict $v]} { fail "no result in [dict get $ctx dir]/$name.log" }
            set r [expr {$v / $vdd}]
            set ok [expr {$r < 0.1}]
            puts [format "STEP %s %s %.3f" $td [expr {$ok ? "PASS" : "FAIL"}] $r]
            if {!$ok} { lappend bad $td }
        }
        puts "RESULT window_fail [expr {[llength $bad] ? [join [lsort -integer $bad] ,] : "none"}]"
    }
    delay {
        set dl [dict get $W delayed]
        set clk "PULSE(0 $vdd [char::fmt [expr {$T - $ramp/2}]] [char::fmt $ramp] [char::fmt $ramp] [char::fmt [expr {$T/2 - $ramp}]] [char::fmt $T])"
        set d [char::header $ctx "delay of the delayed clock node $dl"]
        lappend d {*}[char::circuit $ctx $clk "DC $vdd"]
        lappend d ".control" "tran 2p [char::fmt [expr {1.5*$T}]]"
        lappend d "meas tran t50 when v(clk_dut)=[expr {$vdd/2}] rise=1"
        lappend d "meas tran td50 when v(xdut.$dl)=[expr {$vdd/2}] rise=1"
        lappend d "echo DELAY \$&t50 \$&td50" ".endc" ".end"
        if {[catch {char::run_jobs [list delay $d] 1 [dict get $ctx dir]} out]} { fail $out }
        if {![regexp {DELAY (\S+) (\S+)} [dict get $out delay] -> a b] || ![string is double -strict $b]} { fail "delay not measured ([dict get $ctx dir]/delay.log)" }
        puts [format "RESULT own_delay_ps %.1f" [expr {($b - $a) * 1e12}]]
    }
    hold {
        set hus [dict get $H hold_us]; set cap [dict get $H capture]; set lim [dict get $H limit]
        set th [expr {$hus * 1e-6}]
        set t1 $T
        # one precharge (CLK low), then CLK high for hold_us; D = capture at the edge, the other
        # value from release_ps after it (past the hold time: the captured level of the node is
        # then held by its keeper alone)
        set clk "PWL(0 0 [char::fmt [expr {$t1 - $ramp/2}]] 0 [char::fmt [expr {$t1 + $ramp/2}]] $vdd [char::fmt [expr {$t1 + $th}]] $vdd)"
        set v0 [expr {$cap * $vdd}]; set v1 [expr {(1 - $cap) * $vdd}]
        set dr [expr {$t1 + [dict get $H release_ps] * 1e-12}]
        set dwave "PWL(0 $v0 [char::fmt $dr] $v0 [char::fmt [expr {$dr + $ramp}]] $v1)"
        set d [char::header $ctx "keeper hold bench ${hus}us"]
        lappend d {*}[char::circuit $ctx $clk $dwave]
        set ext [expr {$cap ? "max" : "min"}]
        lappend d ".control" "tran 1n [char::fmt [expr {$t1 + $th}]] 0 1n"
        lappend d "meas tran vext $ext v(xdut.$node) from=[char::fmt [expr {$dr + 500e-12}]] to=[char::fmt [expr {$t1 + $th}]]"
        lappend d "echo HOLD \$&vext" ".endc" ".end"
        if {[catch {char::run_jobs [list hold $d] 1 [dict get $ctx dir]} out]} { fail $out }
        if {![regexp {HOLD (\S+)} [dict get $out hold] -> v] || ![string is double -strict $v]} { fail "no result in [dict get $ctx dir]/hold.log" }
        set r [expr {$v / $vdd}]
        set ok [expr {$cap ? $r <= $lim : $r >= $lim}]
        puts [format "RESULT hold_%s %.3f" $ext $r]
        puts "RESULT hold [expr {$ok ? "PASS" : "FAIL"}] (captured $cap: node $node must stay [expr {$cap ? "<=" : ">="}] $lim VDD for ${hus} us at $opt(-corner))"
    }
    default { fail "unknown mode $opt(-mode)" }
}

