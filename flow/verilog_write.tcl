# flow/verilog_write.tcl -- behavioural Verilog models with timing, from our Liberty files.
# usage: tclsh flow/verilog_write.tcl -out <file.v> -ff <ff.lib> -tt <tt.lib> -ss <ss.lib>
# One module per cell of the tt library (pins from its Liberty pins; D flip-flops on the rising
# edge, or on the falling edge (clocked_on "!CLK": negedge below), with Q or Q and Q_N, or
# a synchroniser: a chain of them, from its chain of ff groups),
# A cell with an active-low asynchronous clear RESET_B (ff groups with clear "!RESET_B") clears
# every stage at once (always @(<edge> CLK or negedge RESET_B)); one without D (a reset
# synchroniser: first stage next_state "1") shifts a constant 1 in.
# with a specify block:
#   (posedge CLK => (Q +: D)) = (rise, fall)    clk->Q
#   $setuphold(posedge CLK, posedge D, ...) and (negedge D ...), with a notifier
#   $width(posedge CLK) / $width(negedge CLK)   min pulse widths
#   with RESET_B: (negedge RESET_B => (Q : 1'b0)) (and Q_N : 1'b1) clear delays,
#   $recrem(posedge RESET_B, <edge> CLK, recovery, removal, notifier), $width(negedge RESET_B),
#   and the D checks conditioned on RESET_B high (&&&)
# Every figure is min:typ:max = ff:tt:ss, read from the Liberty tables at their first index
# points (18.6 ps slews: the sharp edges of an RTL simulation) and, for clk->Q, the second load
# point (0.0234 pF). A timing violation toggles the notifier, which sets Q to X.
# Negative setup or hold limits (our transmission-gate flops have some) are written as 0: the model
# has no delayed signals, so its violation window must contain the clock edge; it is then wider
# than the cell's real window, never narrower (a D change the cell would get wrong gives X).
# Icarus Verilog (13) parses timing checks but does not run them ("Timing checks are not
# supported"): under `ifdef __ICARUS__ the model carries the same checks in behavioural code,
# with the same limits and the same notifier. Verilator ignores specify blocks; the model
# lints and simulates there as a plain flip-flop.
set flow [file dirname [file normalize [info script]]]
source [file join $flow liberty.tcl]
proc err {msg} { puts stderr "ERROR: verilog_write: $msg"; exit 1 }
array set opt {}
foreach {k v} $argv { set opt($k) $v }
foreach k {-out -ff -tt -ss} { if {![info exists opt($k)]} { err "missing $k" } }

proc n {x} { return [format %.4f $x] }
# limits are clamped at 0: the model has no delayed signals, so its violation window
# (edge - setup, edge + hold) must contain the clock edge; clamped it is wider than the cell's, never narrower
proc nc {x} { return [format %.4f [expr {max(0.0, $x)}]] }
foreach c {ff tt ss} {
    if {![file readable $opt(-$c)]} { err "missing $opt(-$c)" }
    if {[catch {set L($c) [lib_parse $opt(-$c)]} m]} { err "$opt(-$c): $m" }
}
# figures of one cell at one corner: dict of clkq_r clkq_f su_r su_f h_r h_f pwh pwl
# (+ rq_f rqn_r rec rem pwr with RESET_B; no clkq_f su_* h_* without D)
proc figures {lib cell} {
    set C [lib_kids $lib cell $cell]
    if {[llength $C] != 1} { return "" }
    set C [lindex $C 0]
    set f {}
    foreach {pin pre} {Q clkq Q_N clkqn} {
        set q [lindex [lib_kids $C pin $pin] 0]
        if {$q eq ""} continue
        foreach tm [lib_kids $q timing] {
            if {[lib_attr $tm related_pin] eq "RESET_B"} {
                # the clear: Q falls, Q_N rises
                foreach {g k} {cell_rise _r cell_fall _f} {
                    set gg [lindex [lib_kids $tm $g] 0]
                    if {$gg ne ""} { dict set f [string map {clk r} $pre]$k [lindex [lindex [lib_table $gg] 2] 0 1] }
                }
                continue
            }
            foreach {g k} {cell_rise _r cell_fall _f} {
                set gg [lindex [lib_kids $tm $g] 0]
                if {$gg eq ""} continue
                dict set f $pre$k [lindex [lindex [lib_table $gg] 2] 0 1]
            }
        }
    }
    set rb [lindex [lib_kids $C pin RESET_B] 0]
    if {$rb ne ""} {
        foreach tm [lib_kids $rb timing] {
            set ty [lib_attr $tm timing_type]
            switch -glob -- $ty {
                recovery_* { dict set f rec [lindex [lindex [lib_table [lindex [lib_kids $tm rise_constraint] 0]] 2] 0 0] }
                removal_* { dict set f rem [lindex [lindex [lib_table [lindex [lib_kids $tm rise_constraint] 0]] 2] 0 0] }
                min_pulse_width { dict set f pwr [lindex [lindex [lib_table [lindex [lib_kids $tm fall_constraint] 0]] 2] 0 0] }
            }
        }
    }
    set d [lindex [lib_kids $C pin D] 0]
    foreach tm [expr {$d eq "" ? {} : [lib_kids $d timing]}] {
        set ty [lib_attr $tm timing_type]
        set p [expr {[string match setup_* $ty] ? "su" : "h"}]
        foreach {g s} {rise_constraint r fall_constraint f} {
            dict set f ${p}_$s [lindex [lindex [lib_table [lindex [lib_kids $tm $g] 0]] 2] 0 0]
        }
    }
    set ck [lindex [lib_kids $C pin CLK] 0]
    foreach tm [lib_kids $ck timing] {
        if {[lib_attr $tm timing_type] ne "min_pulse_width"} continue
        dict set f pwh [lindex [lindex [lib_table [lindex [lib_kids $tm rise_constraint] 0]] 2] 0 0]
        dict set f pwl [lindex [lindex [lib_table [lindex [lib_kids $tm fall_constraint] 0]] 2] 0 0]
    }
    set need {clkq_r pwh pwl}
    if {$d ne ""} { lappend need clkq_f su_r su_f h_r h_f }
    if {$rb ne ""} { lappend need rq_f rec rem pwr }
    foreach k $need { if {![dict exists $f $k]} { err "$cell: no $k in Liberty" } }
    return $f
}

set o {}
lappend o "// oxbow_sg13g2.v -- behavioural models of the oxbow-flop-labs flip-flops (IHP SG13G2)."
lappend o "// Generated by flow/verilog_write.tcl from lib/oxbow_sg13g2_{ff,tt,ss}_*.lib; do not edit, run make views."
lappend o "// Delays and limits in ns as min:typ:max = ff:tt:ss, at 18.6 ps slews (clk->Q into 0.0234 pF)."
lappend o "// A setup, hold or pulse-width violation toggles the notifier and Q becomes X. Negative setup/hold"
    lappend o "// limits of the cells are written as 0 (no delayed signals: the window must hold the clock edge)."
lappend o "// Icarus Verilog parses timing checks without running them: under `__ICARUS__ the same checks"
lappend o "// run in behavioural code (same limits, same notifier). Verilator ignores the specify block."
lappend o "`timescale 1ns/1ps"
lappend o ""
set cells {}
foreach C [lib_kids $L(tt) cell] {
    set cell [dict get $C name]
    set pins [lmap p [lib_kids $C pin] {dict get $p name}]
    set hasd [expr {"D" in $pins}]
    set rst [expr {"RESET_B" in $pins}]
    if {[lsort $pins] ni {{CLK D Q} {CLK D Q Q_N} {CLK D Q RESET_B} {CLK D Q Q_N RESET_B} {CLK Q RESET_B} {CLK Q Q_N RESET_B}}} {
        err "$cell: pins [lsort $pins], this writer knows D CLK Q (Q_N) (RESET_B), or CLK RESET_B Q (Q_N)"
    }
    set qn [expr {"Q_N" in $pins}]
    set clears [lsort -unique [lmap g [lib_kids $C ff] {lib_attr $g clear}]]
    if {$clears ne [expr {$rst ? "!RESET_B" : "{}"}]} { err "$cell: ff clear '$clears' with pins $pins (want !RESET_B on every stage with RESET_B)" }
    # the ff groups must form a chain D -> IQ1 -> ... -> the variable Q's function names, all on
    # CLK: a flip-flop (one group) or a synchroniser (one per stage)
    set ffs {}
    set ckons [lsort -unique [lmap g [lib_kids $C ff] {lib_attr $g clocked_on}]]
    if {$ckons ni {CLK !CLK}} { err "$cell: ff groups clocked on '$ckons', not all on CLK or all on !CLK" }
    set ae [expr {$ckons eq "CLK" ? "posedge" : "negedge"}]
    foreach g [lib_kids $C ff] {
        dict set ffs [lib_attr $g next_state] [lindex [split [string map {, " "} [dict get $g name]]] 0]
    }
    set head [expr {$hasd ? "D" : "1"}]
    set chain {}; set at $head
    while {[dict exists $ffs $at] && [llength $chain] <= [dict size $ffs]} { set at [dict get $ffs $at]; lappend chain $at }
    set qf [lib_attr [lindex [lib_kids $C pin Q] 0] function]
    if {![llength $chain] || [llength $chain] != [dict size $ffs] || [lindex $chain end] ne $qf} {
        err "$cell: not a D flip-flop (or chain of them) in Liberty"
    }
    set lat [llength $chain]
    # stage registers: s1 .. s<lat-1>, then q_r
    set regs {}
    for {set st 1} {$st < $lat} {incr st} { lappend regs s$st }
    lappend regs q_r
    set shift {}; set prev [expr {$hasd ? "D" : "1'b1"}]
    foreach r $regs { lappend shift "$r <= $prev;"; set prev $r }
    set shift [join $shift " "]
    set allx [join [lmap r $regs {set r "$r <= 1'bx;"}] " "]
    set all0 [join [lmap r $regs {set r "$r <= 1'b0;"}] " "]
    # the clocked process: with RESET_B, cleared at once while it is low
    if {$rst} {
        set proc "always @($ae CLK or negedge RESET_B) begin if (!RESET_B) begin $all0 end else begin $shift end end"
    } else {
        set proc "always @($ae CLK) begin $shift end"
    }
    foreach c {ff tt ss} {
        set F($c) [figures $L($c) $cell]
        if {$F($c) eq ""} { err "$cell missing from the $c library" }
    }
    proc mtm {k {f n}} { upvar F F; return "[$f [dict get $F(ff) $k]]:[$f [dict get $F(tt) $k]]:[$f [dict get $F(ss) $k]]" }
    lappend cells $cell
    lappend o "`celldefine"
    set ins [concat CLK [expr {$hasd ? "D" : ""}] [expr {$rst ? "RESET_B" : ""}]]
    lappend o "module $cell ([expr {$qn ? "Q, Q_N" : "Q"}], [join $ins {, }]);"
    lappend o "  output [expr {$qn ? "Q, Q_N" : "Q"}];"
    lappend o "  input [join $ins {, }];"
    if {$rst} { lappend o "  // RESET_B low clears every stage at once (Q = 0)" }
    if {!$hasd} { lappend o "  // no D: the first stage takes a constant 1 (Q rises $lat active edges after RESET_B rises)" }
    if {$ae eq "negedge"} { lappend o "  // captures D on the falling edge of CLK" }
    if {$lat > 1} { lappend o "  // a synchroniser: $lat flip-flops in a chain, Q = D $lat active edges later" }
    lappend o "  reg [join $regs {, }];"
    lappend o "`ifdef VERILATOR"
    lappend o "  // plain flip-flops here (specify blocks and timing checks are ignored by this simulator)"
    lappend o "  $proc"
    lappend o "  assign Q = q_r;"
    if {$qn} { lappend o "  assign Q_N = ~q_r;" }
    lappend o "`else"
    if {$hasd} {
        lappend o "  specparam tCQ_r = [mtm clkq_r], tCQ_f = [mtm clkq_f];"
        if {$qn} { lappend o "  specparam tCQN_r = [mtm clkqn_r], tCQN_f = [mtm clkqn_f];" }
        lappend o "  specparam tSU_r = [mtm su_r nc], tSU_f = [mtm su_f nc];"
        lappend o "  specparam tH_r = [mtm h_r nc], tH_f = [mtm h_f nc];"
    } else {
        lappend o "  specparam tCQ_r = [mtm clkq_r];"
        if {$qn} { lappend o "  specparam tCQN_f = [mtm clkqn_f];" }
    }
    lappend o "  specparam tPWH = [mtm pwh], tPWL = [mtm pwl];"
    if {$rst} {
        lappend o "  specparam tRQ_f = [mtm rq_f];"
        if {$qn} { lappend o "  specparam tRQN_r = [mtm rqn_r];" }
        lappend o "  specparam tREC = [mtm rec nc], tREM = [mtm rem nc], tPWR = [mtm pwr];"
    }
    lappend o "  reg notifier;"
    lappend o "  $proc"
    lappend o "  always @(notifier) begin $allx end"
    lappend o "  buf (Q, q_r);"
    if {$qn} { lappend o "  not (Q_N, q_r);" }
    lappend o "  specify"
    set cnd [expr {$rst ? " &&& RESET_B" : ""}]
    if {$hasd} {
        lappend o "    ($ae CLK => (Q +: D)) = (tCQ_r, tCQ_f);"
        if {$qn} { lappend o "    ($ae CLK => (Q_N -: D)) = (tCQN_r, tCQN_f);" }
        lappend o "    \$setuphold($ae CLK$cnd, posedge D, tSU_r, tH_r, notifier);"
        lappend o "    \$setuphold($ae CLK$cnd, negedge D, tSU_f, tH_f, notifier);"
    } else {
        lappend o "    ($ae CLK => (Q : 1'b1)) = (tCQ_r, tCQ_r);"
        if {$qn} { lappend o "    ($ae CLK => (Q_N : 1'b0)) = (tCQN_f, tCQN_f);" }
    }
    if {$rst} {
        lappend o "    (negedge RESET_B => (Q : 1'b0)) = (tRQ_f, tRQ_f);"
        if {$qn} { lappend o "    (negedge RESET_B => (Q_N : 1'b1)) = (tRQN_r, tRQN_r);" }
        lappend o "    \$recrem(posedge RESET_B, $ae CLK, tREC, tREM, notifier);"
        lappend o "    \$width(negedge RESET_B, tPWR, 0, notifier);"
    }
    lappend o "    \$width(posedge CLK, tPWH, 0, notifier);"
    lappend o "    \$width(negedge CLK, tPWL, 0, notifier);"
    lappend o "  endspecify"
    lappend o "`ifdef __ICARUS__"
    lappend o "  // the checks above, in behavioural code (Icarus does not run timing checks)"
    if {!$rst} {
        lappend o "  realtime t_ck_r, t_ck_f, t_ck_a, t_d;"
        lappend o "  reg d_rose;"
        lappend o "  initial begin t_ck_r = -1.0e9; t_ck_f = -1.0e9; t_ck_a = -1.0e9; t_d = -1.0e9; d_rose = 1'b0; end"
    } else {
        lappend o "  realtime t_ck_r, t_ck_f, t_ck_a, t_d, t_rb_r, t_rb_f;"
        lappend o "  reg d_rose;"
        lappend o "  initial begin t_ck_r = -1.0e9; t_ck_f = -1.0e9; t_ck_a = -1.0e9; t_d = -1.0e9; t_rb_r = -1.0e9; t_rb_f = -1.0e9; d_rose = 1'b0; end"
    }
    # with RESET_B the D checks hold only while it is high (&&& RESET_B above)
    set gate [expr {$rst ? "RESET_B && " : ""}]
    lappend o "  always @($ae CLK) begin"
    if {$hasd} {
        lappend o "    // D changed less than the setup limit before this (active) edge"
        lappend o "    if (${gate}\$realtime - t_d < (d_rose ? tSU_r : tSU_f)) notifier = (notifier === 1'b1) ? 1'b0 : 1'b1;"
    }
    if {$rst} {
        lappend o "    // RESET_B released less than the recovery limit before this (active) edge"
        lappend o "    if (RESET_B && \$realtime - t_rb_r < tREC) notifier = (notifier === 1'b1) ? 1'b0 : 1'b1;"
    }
    lappend o "    t_ck_a = \$realtime;"
    lappend o "  end"
    lappend o "  always @(posedge CLK) begin"
    lappend o "    if (\$realtime - t_ck_f < tPWL) notifier = (notifier === 1'b1) ? 1'b0 : 1'b1;"
    lappend o "    t_ck_r = \$realtime;"
    lappend o "  end"
    lappend o "  always @(negedge CLK) begin"
    lappend o "    if (\$realtime - t_ck_r < tPWH) notifier = (notifier === 1'b1) ? 1'b0 : 1'b1;"
    lappend o "    t_ck_f = \$realtime;"
    lappend o "  end"
    if {$hasd} {
        lappend o "  always @(D) begin"
        lappend o "    // D changes inside (edge - setup, edge + hold) of the last active edge (covers negative setup)"
        lappend o "    if (${gate}\$realtime - t_ck_a < (D ? tH_r : tH_f) && \$realtime - t_ck_a > -(D ? tSU_r : tSU_f))"
        lappend o "      notifier = (notifier === 1'b1) ? 1'b0 : 1'b1;"
        lappend o "    t_d = \$realtime; d_rose = D;"
        lappend o "  end"
    }
    if {$rst} {
        lappend o "  always @(posedge RESET_B) begin"
        lappend o "    // released less than the removal limit after the last active edge, or low for less than its pulse width"
        lappend o "    if (\$realtime - t_ck_a < tREM) notifier = (notifier === 1'b1) ? 1'b0 : 1'b1;"
        lappend o "    if (\$realtime - t_rb_f < tPWR) notifier = (notifier === 1'b1) ? 1'b0 : 1'b1;"
        lappend o "    t_rb_r = \$realtime;"
        lappend o "  end"
        lappend o "  always @(negedge RESET_B) t_rb_f = \$realtime;"
    }
    lappend o "`endif"
    lappend o "`endif"
    lappend o "endmodule"
    lappend o "`endcelldefine"
    lappend o ""
}
if {![llength $cells]} { err "no cells in $opt(-tt)" }
file mkdir [file dirname $opt(-out)]
set f [open $opt(-out).tmp w]; puts -nonewline $f [join $o \n]; close $f
file rename -force $opt(-out).tmp $opt(-out)
puts "RESULT verilog [file normalize $opt(-out)] [join $cells { }]"
