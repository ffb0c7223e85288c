# flow/bench_function.tcl -- functional check of a D flip-flop netlist in ngspice.
# usage: tclsh flow/bench_function.tcl <netlist.spice> <cell> <tt|ss|ff> <outdir> [pattern.txt]
#   pattern defaults to tests/cases/1_dfftg/function_pattern.txt (one bit per line, # comments).
# Prints "RESULT function_<corner> PASS" (exit 0) or "RESULT function_<corner> FAIL <details>"
# (exit 1); set-up or simulator errors print one line "ERROR: bench_function: <reason>" (exit 1).
#
# Netlist handling (flow/spice_prep.tcl): the netlist is copied into <outdir>/dut.spice with
#  - M cards turned into X calls ("MMN_C1 ..." -> "XMMN_C1 ..."): in the kit the lv MOS models
#    sg13_lv_nmos/pmos are subcircuits wrapping the PSP OSDI model, so an M card naming them
#    does not resolve in ngspice. X cards (xschem sim netlist, kit SPICE, Magic extraction) pass.
#  - xschem's commented "**.subckt"/"**.ends" (simulation-mode netlist) uncommented,
#  - ".end" dropped.
# So the schematic CDL (build/<cell>/<cell>.cdl) is the intended input; the xschem _sim.spice
# and Magic's extracted netlists work too. The DUT is instantiated by pin name (D CLK Q VDD VSS)
# in the order of its .subckt line.
#
# Fixture (function only, not timing): ideal ramp -> sg13g2_inv_1 shaper (+3 dummy inv_1 loads)
# -> sg13g2_inv_1 driver (+3 dummy loads) -> DUT pin, for CLK and for D; Q drives 14 sg13g2_inv_1
# inputs. Drivers/dummies (vdrv) and loads (vload) have their own supplies. The ramp time is a
# fixed 50 ps (not the corner's calibrated FO4 slew: this bench only checks function).
# Timing: active CLK edge k at t0 + k*T; D takes bit k+1 at 0.25*T after edge k; Q is sampled
# 0.1*T before edge k+1 and must equal bit k (> 0.8 VDD for 1, < 0.2 VDD for 0).
# edge (7th argument, default rise): the active clock edge. fall: the clock is the complement
# (high before t0, falling edges at t0 + k*T), for a cell that captures on the falling edge.
# A DUT with a Q_N port gets the same 14-input load on it, and Q_N must be the complement of Q
# at every sample.
# reset (8th argument, lab(reset) of the cell: "<pin> low|high", default none): the DUT's
# asynchronous reset pin, driven through the same FO4 chain from an ideal source, inactive during
# the pattern.  The pattern gets `latency` more 1 bits (Q = 1 at its end), then, D held 1:
#   clear A: the clock stopped in its inactive phase, reset asserted -> Q = 0 within T, no clock;
#   two clock cycles with reset held -> Q stays 0;
#   release in the middle of the inactive phase -> Q still 0 after edges 1 .. latency-1 and 1
#     after edge latency (the synchronous release count), and after the next edge;
#   clear B: the clock stopped in its active phase (after an edge), Q = 1, reset asserted -> Q = 0.
# The reset-to-Q delays of both clears and the release's clk-to-Q are printed (not judged).
# tied (9th argument, lab(tied) of the cell: "<pin> 0|1"): a pin the cell ties inside (a reset
# synchroniser's D): not driven, and the pattern is that value on every cycle.

proc err {msg} { puts stderr "ERROR: bench_function: $msg"; exit 1 }

if {[llength $argv] < 4 || [llength $argv] > 9} {
    err "usage: tclsh flow/bench_function.tcl <netlist.spice> <cell> <tt|ss|ff> <outdir> \[pattern.txt\] \[latency\] \[rise|fall\] \[reset\] \[tied\]"
}
# latency: clock edges from D to Q (1 for a flop, 2 for a two-flop synchroniser, ...)
lassign $argv netlist cell corner outdir patfile latency edge reset tied
if {$reset ne "" && ([llength $reset] != 2 || [lindex $reset 1] ni {low high})} { err "reset must be '<pin> low|high', not '$reset'" }
if {$tied ne "" && ([llength $tied] != 2 || [lindex $tied 1] ni {0 1})} { err "tied must be '<pin> 0|1', not '$tied'" }
if {$latency eq ""} { set latency 1 }
if {$edge eq ""} { set edge rise }
if {$edge ni {rise fall}} { err "edge must be rise or fall, not '$edge'" }
if {![string is integer -strict $latency] || $latency < 1} { err "latency must be a whole number >= 1" }
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow spice_prep.tcl]
if {$patfile eq ""} { set patfile [file join $root tests cases 1_dfftg function_pattern.txt] }

# corner: model section, VDD, temperature, clock period
array set CORNER {
    tt {mos_tt 1.20  25 2.0e-9}
    ss {mos_ss 1.08 125 4.0e-9}
    ff {mos_ff 1.32 -40 2.0e-9}
}
if {![info exists CORNER($corner)]} { err "unknown corner '$corner' (tt, ss or ff)" }
lassign $CORNER($corner) libsec vdd temp T

if {![file isfile $netlist]} { err "netlist not found: $netlist" }
if {![file isfile $patfile]} { err "pattern file not found: $patfile" }
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} { set ::env(PDK_ROOT) /opt/pdk }
set ::env(PDK) ihp-sg13g2
set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
set spiceinit [file join $kit libs.tech ngspice .spiceinit]
set corlib [file join $kit libs.tech ngspice models cornerMOSlv.lib]
set stdlib [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
foreach f [list $spiceinit $corlib $stdlib] { if {![file isfile $f]} { err "kit file missing: $f" } }

# ---- pattern
set bits {}
set f [open $patfile]
foreach line [split [read $f] \n] {
    regsub {#.*} $line {} line
    foreach tok [split [string map {, " "} $line]] {
        if {$tok eq ""} continue
        if {$tok ni {0 1}} { close $f; err "bad bit '$tok' in $patfile" }
        lappend bits $tok
    }
}
close $f
set N [llength $bits]
if {$N < 2} { err "pattern $patfile has fewer than 2 bits" }
if {$tied ne ""} { set bits [lrepeat $N [lindex $tied 1]] }
if {$reset ne ""} { lappend bits {*}[lrepeat $latency 1]; set N [llength $bits] }

# ---- netlist: copy with M->X, find the .subckt line of <cell>
file mkdir $outdir
set outdir [file normalize $outdir]
set ports {}
if {[catch {set ports [ox_spice_prep $netlist $cell [file join $outdir dut.spice]]} msg]} { err $msg }
set pinmap {D d_dut CLK clk_dut Q q VDD vdd_dut VSS 0}
if {$tied ne ""} { dict unset pinmap [string toupper [lindex $tied 0]] }
if {$reset ne ""} { dict set pinmap [string toupper [lindex $reset 0]] rst_dut }
set hasqn [expr {[lsearch -exact [string toupper $ports] Q_N] >= 0}]
if {$hasqn} { lappend pinmap Q_N qn }
if {[catch {set conn [ox_dut_conn $ports $cell $pinmap]} msg]} { err $msg }

# ---- waveforms
set tr 50e-12
set t0 $T                          ;# first rising edge of the ideal clock
set tstop [expr {$t0 + $N * $T}]
proc fmt {x} { return [format %.6g $x] }
set hi $vdd
# ideal D: bit0 until t0+0.25T, then bit k from edge k-1 +0.25T
set dpwl [list 0 [expr {[lindex $bits 0] * $hi}]]
set cur [lindex $bits 0]
for {set k 1} {$k < $N} {incr k} {
    set b [lindex $bits $k]
    set tc [expr {$t0 + ($k - 1) * $T + 0.25 * $T}]
    lappend dpwl [fmt $tc] [expr {$cur * $hi}] [fmt [expr {$tc + $tr}]] [expr {$b * $hi}]
    set cur $b
}

set deck {}
lappend deck "* function bench: $cell corner $corner (generated by flow/bench_function.tcl)"
lappend deck ".lib $corlib $libsec"
lappend deck ".include $stdlib"
lappend deck ".include [file join $outdir dut.spice]"
lappend deck ".temp $temp"
lappend deck ".param vdd=$vdd"
lappend deck "Vdut vdd_dut 0 $vdd"
lappend deck "Vdrv vdrv 0 $vdd"
lappend deck "Vload vload 0 $vdd"
set clo [expr {$edge eq "rise" ? 0 : $vdd}]; set chi [expr {$edge eq "rise" ? $vdd : 0}]
set drivers {clk_in clk_b clk_dut d_in d_b d_dut}
if {$reset eq ""} {
    lappend deck "Vclk clk_in 0 PULSE($clo $chi [fmt [expr {$t0 - $tr/2}]] $tr $tr [fmt [expr {$T/2 - $tr}]] [fmt $T])"
} else {
    # the reset sequence after the pattern (see the header), tb = where edge N would be
    set tb [expr {$t0 + $N * $T}]
    set L $latency
    # active edges: the pattern's, two in reset, the release count (L + 2), one before clear B
    set edges {}
    for {set k 0} {$k < $N} {incr k} { lappend edges [expr {$t0 + $k * $T}] }
    foreach m {2 3} { lappend edges [expr {$tb + $m * $T}] }
    for {set m 1} {$m <= $L + 2} {incr m} { lappend edges [expr {$tb + (3 + $m) * $T}] }
    set tB [expr {$tb + (5 + $L) * $T}]   ;# the last edge: the clock stays active for 2 T
    set cpwl [list 0 $clo]
    foreach e $edges {
        set hold [expr {$e == $tB ? 2 * $T : $T / 2}]
        lappend cpwl [fmt [expr {$e - $tr/2}]] $clo [fmt [expr {$e + $tr/2}]] $chi \
            [fmt [expr {$e + $hold - $tr/2}]] $chi [fmt [expr {$e + $hold + $tr/2}]] $clo
    }
    lappend deck "Vclk clk_in 0 PWL([join $cpwl { }])"
    set ron [expr {[lindex $reset 1] eq "low" ? 0 : $vdd}]; set roff [expr {$vdd - $ron}]
    set tA [expr {$tb + 0.5 * $T}]; set tR [expr {$tb + 3.7 * $T}]
    set tBa [expr {$tB + 0.5 * $T}]; set tBr [expr {$tB + 2.25 * $T}]
    set rpwl [list 0 $roff]
    foreach {t a b} [list $tA $roff $ron $tR $ron $roff $tBa $roff $ron $tBr $ron $roff] {
        lappend rpwl [fmt [expr {$t - $tr/2}]] $a [fmt [expr {$t + $tr/2}]] $b
    }
    lappend deck "Vr rst_in 0 PWL([join $rpwl { }])"
    lappend drivers rst_in rst_b rst_dut
    # extra samples: time, expected Q, what
    set rs [list [expr {$tb + 1.5 * $T}] 0 "clear(clock stopped inactive)" \
                 [expr {$tb + 3.6 * $T}] 0 "held(reset, clocked)"]
    for {set m 1} {$m <= $L + 1} {incr m} {
        lappend rs [expr {$tb + (3 + $m + 0.9) * $T}] [expr {$m >= $L}] "release(edge $m)"
    }
    lappend rs [expr {$tB + 0.4 * $T}] 1 "before(clear B)" [expr {$tB + 1.5 * $T}] 0 "clear(clock stopped active)"
    set tstop [expr {$tB + 3 * $T}]
}
lappend deck "Vd d_in 0 PWL([join $dpwl { }])"
foreach {in mid pin} $drivers {
    lappend deck "Xs_$in $mid $in vdrv 0 sg13g2_inv_1"
    lappend deck "Xd_$in $pin $mid vdrv 0 sg13g2_inv_1"
    foreach i {1 2 3} {
        lappend deck "Xms${i}_$in dm_${in}_$i $mid vdrv 0 sg13g2_inv_1"
        lappend deck "Xmd${i}_$in dd_${in}_$i $pin vdrv 0 sg13g2_inv_1"
    }
}
lappend deck "Xdut [join $conn { }] $cell"
for {set i 1} {$i <= 14} {incr i} { lappend deck "Xl$i ql$i q vload 0 sg13g2_inv_1" }
if {$hasqn} { for {set i 1} {$i <= 14} {incr i} { lappend deck "Xln$i qnl$i qn vload 0 sg13g2_inv_1" } }
lappend deck ".control"
# step cap 40 ps (ngspice's default cap is the 10 ps print step): the verdict reads settled levels
# mid-period; at ss, R+C the sampled Q levels moved by < 0.2 mV and the reset/clk-to-Q delays by
# < 1.5 ps against the 10 ps cap, 2.5-3.4x less CPU (ox_sync2r_2, ox_sdff_1, ox_stffd_1, measured)
lappend deck "tran 10p [fmt $tstop] 0 40p"
for {set k 0} {$k < $N} {incr k} {
    set ts [expr {$t0 + ($k + 1) * $T - 0.1 * $T}]
    lappend deck "meas tran q$k find v(q) at=[fmt $ts]"
    lappend deck "echo QMEAS $k \$&q$k"
    if {$hasqn} {
        lappend deck "meas tran qn$k find v(qn) at=[fmt $ts]"
        lappend deck "echo QNMEAS $k \$&qn$k"
    }
}
if {$reset ne ""} {
    set k 0
    foreach {ts e what} $rs {
        lappend deck "meas tran r$k find v(q) at=[fmt $ts]" "echo RMEAS $k \$&r$k"
        incr k
    }
    set rf [expr {[lindex $reset 1] eq "low" ? "fall" : "rise"}]
    set rr [expr {$rf eq "fall" ? "rise" : "fall"}]
    set ce [expr {$edge eq "rise" ? "rise" : "fall"}]
    lappend deck "meas tran rqa trig v(rst_dut) val=[expr {$vdd/2}] $rf=1 targ v(q) val=[expr {$vdd/2}] fall=1 td=[fmt [expr {$tA - $T/4}]]"
    lappend deck "meas tran rqb trig v(rst_dut) val=[expr {$vdd/2}] $rf=2 targ v(q) val=[expr {$vdd/2}] fall=1 td=[fmt [expr {$tBa - $T/4}]]"
    lappend deck "meas tran rcq trig v(clk_dut) val=[expr {$vdd/2}] $ce=1 td=[fmt [expr {$tb + (3 + $L - 0.25) * $T}]] targ v(q) val=[expr {$vdd/2}] rise=1 td=[fmt [expr {$tb + (3 + $L - 0.25) * $T}]]"
    lappend deck "echo RDELAY \$&rqa \$&rqb \$&rcq"
}
lappend deck ".endc"
lappend deck ".end"
set deckf [file join $outdir function_$corner.spice]
set f [open $deckf w]; puts $f [join $deck \n]; close $f
ox_spiceinit $spiceinit $outdir

# ---- run
set pwd [pwd]; cd $outdir
set t_start [clock milliseconds]
set rc [catch {exec ngspice -b [file tail $deckf] 2>@1} log]
set dt [expr {([clock milliseconds] - $t_start) / 1000.0}]
cd $pwd
set lf [open [file join $outdir function_$corner.log] w]; puts $lf $log; close $lf

array set got {}; array set gotn {}; array set gotr {}
foreach line [split $log \n] {
    if {[regexp {^RMEAS (\d+) (\S+)} $line -> k v] && [string is double -strict $v]} { set gotr($k) $v }
    if {[regexp {^RDELAY (\S+) (\S+) (\S+)} $line -> a b c]} { set rdelay [list $a $b $c] }
    if {[regexp {^QMEAS (\d+) (\S+)} $line -> k v] && [string is double -strict $v]} { set got($k) $v }
    if {[regexp {^QNMEAS (\d+) (\S+)} $line -> k v] && [string is double -strict $v]} { set gotn($k) $v }
}
if {[array size got] != $N} {
    set why [lindex [regexp -inline -nocase {[^\n]*error[^\n]*} $log] 0]
    if {$why eq ""} { set why "only [array size got] of $N Q samples measured" }
    err "ngspice run failed ($corner): $why (log: $outdir/function_$corner.log)"
}

if {$hasqn && [array size gotn] != $N} { err "ngspice run failed ($corner): only [array size gotn] of $N Q_N samples measured (log: $outdir/function_$corner.log)" }

set bad {}; set seq {}
set want ""
for {set k 0} {$k < $N} {incr k} {
    set v $got($k)
    if {$v > 0.8 * $vdd} { set q 1 } elseif {$v < 0.2 * $vdd} { set q 0 } else { set q X }
    append seq $q
    # sampled after edge k: the bit captured latency-1 edges earlier (unknown before that)
    set j [expr {$k - $latency + 1}]
    if {$j < 0} { append want - ; continue }
    set e [lindex $bits $j]
    append want $e
    if {$q ne $e} { lappend bad "cycle$k:want=$e,V(Q)=[format %.3f $v]" }
    if {$hasqn} {
        set vn $gotn($k)
        set qn [expr {$vn > 0.8 * $vdd ? 1 : ($vn < 0.2 * $vdd ? 0 : "X")}]
        if {$qn ne [expr {1 - $e}]} { lappend bad "cycle$k:want_QN=[expr {1 - $e}],V(Q_N)=[format %.3f $vn]" }
    }
}
if {$reset ne ""} {
    if {[array size gotr] != [llength $rs] / 3} { err "ngspice run failed ($corner): only [array size gotr] of [expr {[llength $rs] / 3}] reset samples measured (log: $outdir/function_$corner.log)" }
    set k 0; set rseq ""; set rwant ""
    foreach {ts e what} $rs {
        set v $gotr($k)
        set q [expr {$v > 0.8 * $vdd ? 1 : ($v < 0.2 * $vdd ? 0 : "X")}]
        append rseq $q; append rwant $e
        if {$q ne $e} { lappend bad "$what:want=$e,V(Q)=[format %.3f $v]" }
        incr k
    }
    set ps {}
    if {[info exists rdelay]} { foreach v $rdelay { lappend ps [expr {[string is double -strict $v] ? [format %.1f [expr {$v * 1e12}]] : "-"}]} }
    lassign [concat $ps - - -] pa pb pc
    puts "function_$corner: reset [lindex $reset 0] [lindex $reset 1]: expected $rwant got $rseq (clear A, held, release edges 1..[expr {$latency + 1}], before B, clear B); reset-to-Q $pa ps (clock stopped inactive) $pb ps (clock stopped active), release clk-to-Q $pc ps"
}
if {$N - $latency + 1 < 2} { err "pattern too short for latency $latency" }
puts "function_$corner: expected $want got $seq (latency $latency, ngspice [format %.1f $dt] s)"
if {[llength $bad]} {
    puts "RESULT function_$corner FAIL [join $bad { }]"
    exit 1
}
puts "RESULT function_$corner PASS"
exit 0
