# flow/lib_char.tcl -- Liberty characterisation of a positive-edge D flip-flop in ngspice.
#
# usage: tclsh flow/lib_char.tcl -cell <cell> -netlist <cell_rc.spice> -out <dir>
#            [-corners {tt ss ff}] [-j <parallel ngspice processes>] [-only {nldm cons mpw misc}]
#            [-slews {0..6}] [-loads {0..6}]      (subset of the NLDM grid, for quick checks)
#            [-latency <edges> | -lab <lab.tcl>]     D-to-Q latency (2 for the synchronisers)
# Writes <dir>/<cell>_<corner>.char (a Tcl dict, read by flow/lib_write.tcl) and prints
# "RESULT char_<corner> <file>" per corner; on failure one line "ERROR: lib_char: <reason>", exit 1.
#
# Fixture (the Liberty one, not METHOD.md's FO4 fixture): the DUT's own pins driven by ideal
# ramps, Q loaded by an ideal capacitor, DUT supply alone on VDD. A slew s is the 20-80% time, so
# the ramp runs 0-100% in s/0.6 (linear). Delays are 50%-50%, transitions 20-80% (the thresholds
# written into the Liberty files). Index points are the kit's (sg13g2_stdcell_*.lib):
#   NLDM (clk->Q delay, Q transition, internal power): CLK slew x Q load, 7 x 7
#   constraints (setup, hold): D slew x CLK slew, 4 x 4, Q loaded with CONS_LOAD
#   min pulse width: CLK slew, 4
# Constraints are found by bisection (to RES seconds) on METHOD.md's 10% pushout criterion: the
# constraint is the smallest margin at which Q still reaches the right value and stays there, with
# t_CQ <= 1.10 x t_CQ with an ample margin (the reference run of the same task). The value written
# is the passing end of the final interval (conservative by at most RES).
# Internal energy (pJ = V^2 pF) from the DUT's own supply, VDD x integral of its current over the
# event's window (edge + settling):
#   Q arc rise  = E(CLK rise that switches Q up)   - C_L VDD^2 - E(CLK rise, Q unchanged)
#   Q arc fall  = E(CLK rise that switches Q down)             - E(CLK rise, Q unchanged)
#   CLK pin     = E(CLK edge, Q unchanged), rise and fall (mean of the D=Q=0 and D=Q=1 edges)
#   D pin       = E(D edge with CLK low: master transparent), rise and fall
# i.e. the load's charge (switching power, which STA adds itself) and the clock pin's own energy
# (counted on every clock edge) are not counted twice. (The kit's files include the load's energy
# in the output arcs: their power tables are not comparable one to one with ours.)
# Pin capacitance: charge drawn from the ideal source on the edge / VDD (rise, fall); CLK on
# edges that leave Q unchanged, D with CLK low (transmission gate on: the larger load).
# Leakage: VDD x I(VDD) at the DC operating point of each static state (CLK, D, Q), the state set
# by a short transient (see task_leak).
#
# A synchroniser (latency L > 1, -lab / -latency) is measured through its L edges: Q changes after
# the L-th, t_CQ is taken from that edge (NLDM, probe, RESET_B pulse width). Its constraints
# (setup, hold, recovery, removal, CLK pulse widths) are its first stage's, judged on the first
# stage's own output (lab(probe), exposed from the R+C netlist, loaded by the second stage as
# built) with the flop's criterion: latency 1, 10% pushout of that output's t_CQ. That is the
# stricter reading (the chain would absorb the first stage's pushout in the next period), and a
# latency-1 run is a third of a latency-3 one. Without lab(probe) the constraints are judged on Q
# after L edges (right value, t_CQ within 10%). Its internal energy per Q change includes the
# inner stages' edges (above a passive edge).
#
# Seeded bisection (-seed 1, the default): a constraint table point waits for its neighbours in
# the same table and starts from their plane (or line) +- 4 ps x corner scale, widening by doubling
# until the ends pass and fail; each end is a run, so the value is the same bisection's to RES.
#
# A falling-edge cell (lab(edge) fall) is measured through the same events with its clock pin
# driven by the complement of the bench's clock waveform (ideal, so slews are unchanged): "rise"
# in the events below is then the pin's falling edge. Pin capacitance, clock-pin energy, pulse
# widths and leakage states are stored by the pin's own edges and levels.
# A cell with Q_N: in the Q runs Q_N carries CONS_LOAD; a second NLDM pass sweeps the load on Q_N
# (Q at CONS_LOAD) for its clk->Q_N delay and transition (qn_* keys; no energy in that pass).
#
# A cell with RESET_B (active-low asynchronous clear, the kit's convention as sg13g2_dfrbp_1): every
# measurement above holds RESET_B at VDD (the same decks otherwise; a cell without the pin gets
# exactly the decks it got before). Added (flow/lib_write.tcl writes them as the kit's dfrbp):
#   clear arc RESET_B fall -> Q fall (and -> Q_N rise, a second pass with the load on Q_N): delay
#     and transition over RESET_B slew x load, 7 x 7 (task_rst); RESET_B's own energy and
#     capacitance from its edges that leave Q unchanged, the clear's energy above them
#   recovery (RESET_B rises at c2 - x, the edge at c2 must capture D = 1; as setup) and removal
#     (RESET_B rises at c2 + x, the edge at c2 must leave Q at 0, no crossing of VDD/2 to the end:
#     the right-value criterion, there is no t_CQ to push out) by bisection as setup/hold,
#     RESET_B slew x CLK slew, 4 x 4; with latency L Q is judged after the L-th edge
#   min pulse width low on RESET_B (Q = 1 must be cleared and stay 0, the clear's delay within 10%
#     of the wide pulse's), over RESET_B slew (4), CLK idle
#   leakage states with RESET_B = 0 (Q = 0) beside those with RESET_B = 1, named with RESET_B
# A cell without D (a reset synchroniser, D tied high inside): no setup/hold, no D pin figures; its
# NLDM deck drives RESET_B with the D waveform (low for L edges, released, low again): Q rises on
# the L-th edge after the release (the clocked arc has only its rise), and falls through the clear.
#
# Speed: one ngspice process per core (-j), single-threaded each; an NLDM deck loops over the
# loads inside one ngspice process (alterparam + reset); a bisection runs one short transient per
# step. Work is scheduled as Tcl coroutines over a pool of ngspice processes.

set flow [file dirname [file normalize [info script]]]
source [file join $flow spice_prep.tcl]
proc err {msg} { puts stderr "ERROR: lib_char: $msg"; exit 1 }

array set opt {-seed 1 -latency 1 -corners {tt ss ff} -j 0 -only {nldm cons mpw misc} -slews {0 1 2 3 4 5 6} -loads {0 1 2 3 4 5 6}}
if {[llength $argv] % 2} { err "usage: tclsh flow/lib_char.tcl -cell <cell> -netlist <netlist> -out <dir> \[options\]" }
foreach {k v} $argv {
    if {![info exists opt($k)] && $k ni {-cell -netlist -out -lab}} { err "unknown option $k" }
    set opt($k) $v
}
foreach k {-cell -netlist -out} { if {![info exists opt($k)]} { err "missing $k" } }
set cell $opt(-cell)
# D-to-Q latency in clock edges: -latency, or the lab's config (-lab labs/<n>_<name>/lab.tcl)
set LAT $opt(-latency)
set EDGE rise
if {[info exists opt(-lab)]} {
    source [file join $flow util.tcl]
    if {[catch {set cfg [ox_lab_config $opt(-lab)]} m]} { err $m }
    if {[dict exists $cfg latency $cell]} { set LAT [dict get $cfg latency $cell] }
    if {[dict exists $cfg edge $cell]} { set EDGE [dict get $cfg edge $cell] }
    if {[dict exists $cfg probe] && [dict exists [dict get $cfg probe] $cell]} { set PROBE [dict get $cfg probe $cell] }
}
# a synchroniser with its first stage's output named (lab(probe)): constraints on that output
set CPROBE [expr {$LAT > 1 && [info exists PROBE]}]
set SEED [expr {$opt(-seed) ? 1 : 0}]
if {$EDGE ni {rise fall}} { err "edge must be rise or fall, not '$EDGE'" }
if {![string is integer -strict $LAT] || $LAT < 1} { err "latency must be a whole number >= 1" }
set J $opt(-j)
if {$J <= 0} { if {[catch {exec nproc} J]} { set J 2 } }

if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} { set ::env(PDK_ROOT) /opt/pdk }
set ::env(PDK) ihp-sg13g2
set ::env(OMP_NUM_THREADS) 1
set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
set spiceinit [file join $kit libs.tech ngspice .spiceinit]
set corlib [file join $kit libs.tech ngspice models cornerMOSlv.lib]
foreach f [list $spiceinit $corlib] { if {![file isfile $f]} { err "kit file missing: $f" } }
if {[auto_execok ngspice] eq ""} { err "ngspice not found on PATH" }

# ---- corners (METHOD.md) and index points (the kit's Liberty templates)
array set CORNER {
    tt {mos_tt 1.20  25 1.0}
    ss {mos_ss 1.08 125 1.8}
    ff {mos_ff 1.32 -40 0.8}
}
foreach c $opt(-corners) { if {![info exists CORNER($c)]} { err "unknown corner '$c' (tt, ss or ff)" } }
set SLEWS  {0.0186e-9 0.0966e-9 0.174e-9 0.3294e-9 0.6408e-9 1.263e-9 2.5074e-9}
set LOADS  {0.001e-12 0.0234e-12 0.039e-12 0.0648e-12 0.108e-12 0.18e-12 0.3e-12}
set CSLEWS {0.0186e-9 0.51636e-9 1.263e-9 2.5074e-9}
set CONS_LOAD 0.0234e-12      ;# Q load for constraint and pulse-width runs (index_2 point 2)
set RES 1e-12                 ;# bisection resolution
set PUSH 1.10                 ;# 10% pushout

# ---- work folder: prepared netlist, single-threaded .spiceinit
set out [file normalize $opt(-out)]
set netlist [file normalize $opt(-netlist)]
set wd [file join $out work]
file delete -force $wd
file mkdir $wd
if {[catch {set ports [ox_spice_prep $opt(-netlist) $cell [file join $wd dut.spice] [expr {$CPROBE ? [list $PROBE] : {}}]]} m]} { err $m }
if {$CPROBE} { set ports [lrange $ports 0 end-1] }
set PORTS [lmap p $ports {string toupper $p}]
set HASQN [expr {"Q_N" in $PORTS}]
# an active-low asynchronous reset (the kit's RESET_B, as sg13g2_dfrbp_1), and a cell without D
# (a reset synchroniser: its first stage takes a constant 1)
set HASRB [expr {"RESET_B" in $PORTS}]
set HASD [expr {"D" in $PORTS}]
if {!$HASD && !$HASRB} { err "$cell has neither D nor RESET_B" }
set pinmap {CLK clk Q q VDD vdd_dut VSS 0}
if {$HASD} { lappend pinmap D d }
if {$HASQN} { lappend pinmap Q_N qn }
if {$HASRB} { lappend pinmap RESET_B rb }
if {[catch {set conn [ox_dut_conn $ports $cell $pinmap]} m]} { err $m }
if {$CPROBE} { lappend conn p }
ox_spiceinit $spiceinit $wd
cd $wd

proc fmt {x} { return [format %.6g $x] }
# the clock pin's voltage for a bench clock value v (the complement for a falling-edge cell)
proc ckv {vdd v} { expr {$::EDGE eq "fall" ? $vdd - $v : $v} }
# the pin's own edge ("rise"/"fall") for a bench clock edge, and a bench clock level as the pin's
proc pin_edge {e} { expr {$::EDGE eq "fall" ? ($e eq "rise" ? "fall" : "rise") : $e} }

# PWL text from a start value and a list of edges {t_start ramp value}; checks the edges do not
# overlap (a deck whose events collide is a bug in the timing plan, not a measurement).
proc pwl {v0 edges} {
    set p [list 0 [fmt $v0]]
    set tlast 0; set v $v0
    foreach e [lsort -real -index 0 $edges] {
        lassign $e t r nv
        if {$t < $tlast - 1e-15} { error "overlapping edges in PWL ([fmt $t] < [fmt $tlast])" }
        lappend p [fmt $t] [fmt $v] [fmt [expr {$t + $r}]] [fmt $nv]
        set tlast [expr {$t + $r}]; set v $nv
    }
    return "PWL([join $p { }])"
}

# the clock source's PWL from the bench's clock edges (complemented for a falling-edge cell)
proc ckpwl {vdd v0 edges} {
    pwl [ckv $vdd $v0] [lmap e $edges {lassign $e t r v; list $t $r [ckv $vdd $v]}]
}

# A pulse of 50%-50% width x whose first edge starts at t0 (ramp r for a full swing, vfrom ->
# vto and back). Narrower than the ramp, it is a triangle that does not reach vto (same slopes).
# Returns {edges second_edge_start second_edge_50%}.
proc pulse {t0 r x vfrom vto} {
    if {$x >= $r} {
        return [list [list [list $t0 $r $vto] [list [expr {$t0 + $x}] $r $vfrom]] [expr {$t0 + $x}] [expr {$t0 + $x + $r / 2}]]
    }
    set h [expr {$r / 2 + $x / 2}]
    set vp [expr {$vfrom + ($vto - $vfrom) * $h / $r}]
    return [list [list [list $t0 $h $vp] [list [expr {$t0 + $h}] $h $vfrom]] [expr {$t0 + $h}] [expr {$t0 + $r / 2 + $x}]]
}

# rb: the RESET_B source's value (a PWL text) or "" for inactive (VDD); nothing without the pin
proc header {corner title {rb ""}} {
    global CORNER corlib cell conn
    lassign $CORNER($corner) sec vdd temp
    set d {}
    lappend d "* $title ($cell, $corner; generated by flow/lib_char.tcl)"
    lappend d ".lib $corlib $sec"
    lappend d ".include dut.spice"
    lappend d ".temp $temp"
    lappend d "Vdut vdd_dut 0 $vdd"
    lappend d "Xdut [join $conn { }] $cell"
    if {$::HASRB} { lappend d "Vrb rb 0 [expr {$rb eq "" ? $vdd : $rb}]" }
    return $d
}

# ---- the pool: sim <name> <deck lines> runs ngspice -b in the work folder and returns its output
set running 0
set waitq {}
set seq 0
proc sim {name deck} {
    global running waitq J
    while {$running >= $J} { lappend waitq [info coroutine]; yield }
    incr running
    set fn $name.sp
    set f [open $fn w]; puts $f [join $deck \n]; close $f
    set ch [open "|ngspice -b $fn 2>@1" r]
    fconfigure $ch -blocking 0
    set ::buf($ch) ""
    fileevent $ch readable [list reader $ch [info coroutine]]
    set txt [yield]
    incr running -1
    if {[llength $waitq]} {
        set c [lindex $waitq 0]; set waitq [lrange $waitq 1 end]
        after 0 $c
    }
    set f [open $name.log w]; puts $f $txt; close $f
    return $txt
}
proc reader {ch coro} {
    append ::buf($ch) [read $ch]
    if {[eof $ch]} {
        fconfigure $ch -blocking 1
        catch {close $ch}
        set t $::buf($ch); unset ::buf($ch)
        after 0 [list $coro $t]
    }
}
# values printed as "name = value" by .meas cards (batch mode) or "M name value" by echo;
# a failed measurement is left out of the dict.
proc meas {txt} {
    set d {}
    foreach l [split $txt \n] {
        if {[regexp {^(\w+)\s+=\s+([-+0-9.eE]+)} $l -> k v] && [string is double -strict $v]} { dict set d [string tolower $k] $v }
        if {[regexp {^M (\w+) ([-+0-9.eE]+)\s*$} $l -> k v] && [string is double -strict $v]} { dict set d [string tolower $k] $v }
    }
    return $d
}
proc ngerr {txt} {
    set l [lsearch -inline -regexp [split $txt \n] {(?i)error|cannot|could not}]
    return [expr {$l eq "" ? "no measurement" : [string trim $l]}]
}

# ---- tasks (each runs as a coroutine; results land in R(corner,key))
array set R {}
set failures {}
set ntasks 0
proc spawn {args} {
    global ntasks seq
    incr ntasks
    coroutine task[incr seq] apply {{args} {
        global failures ntasks
        if {[catch {{*}$args} m]} {
            lappend failures "[lrange $args 0 2]: $m"
            # a failed table point: its neighbours bisect without its seed
            if {[lindex $args 0] eq "task_cons"} { lassign $args - c kd dr i j; set ::FAILED($c,${kd}_$dr,$i,$j) 1 }
        }
        incr ntasks -1
        if {$ntasks == 0} { set ::alldone 1 }
    }} {*}$args
}

# Settling time after each NLDM event and the transient's step cap for output load cl (both NLDM
# passes: clocked and reset arcs): the load-free part at least twice the cell's own clk->Q at the
# constraint load (the probe's TCQ), plus the load's share, scaled by corner; the cap a tenth of the
# expected output transition.
proc nldm_window {corner cl} {
    set k [lindex $::CORNER($corner) 3]
    list [expr {max(0.6e-9 * $k, 2 * $::TCQ($corner)) + 12e-9 * $cl / 1e-12 * $k}] \
         [expr {min(50e-12, max(2e-12, (25e-12 + 3.5e-9 * $cl / 1e-12) * $k / 10))}]
}

# NLDM deck at CLK slew index i: loops over the loads; returns per load: clk->Q rise/fall, Q
# transition rise/fall, energies, pin charges.
proc task_nldm {corner i loads {o q}} {
    global CORNER SLEWS LOADS R CONS_LOAD
    lassign $CORNER($corner) sec vdd temp k
    set s [lindex $SLEWS $i]
    set r [expr {$s / 0.6}]
    # events, each one window (ramp + settling) long. For a flip-flop (latency L = 1): E1 rise
    # (Q<-0), E1 fall, D rise, E2 rise (Q up), E2 fall, E3 rise (passive, D=Q=1), E3 fall, D fall,
    # E4 rise (Q down), E4 fall, E5 rise (passive, D=Q=0), E5 fall. With latency L the clock has
    # 3L+2 edges, D is 0 for L edges, 1 for L+1, 0 for L+1: Q rises at edge 2L ("c2"), edge 2L+1 is
    # passive ("c3"), Q falls at 3L+1 ("c4"), 3L+2 is passive ("c5"); the other edges are "x<k>".
    # The settling time is the parameter sset (set per load), so the PWL times are expressions of it.
    set L $::LAT
    set names {}; set dprev 0; set xr {}; set xf {}
    for {set e 1} {$e <= 3 * $L + 2} {incr e} {
        set dk [expr {$e > $L && $e <= 2 * $L + 1}]
        if {$dk != $dprev} { lappend names [expr {$dk ? "dr" : "df"}]; set dprev $dk }
        if {$e == 1} { set nm c1 } elseif {$e == 2 * $L} { set nm c2 } elseif {$e == 2 * $L + 1} { set nm c3 } elseif {$e == 3 * $L + 1} { set nm c4 } elseif {$e == 3 * $L + 2} { set nm c5 } else { set nm x$e }
        # edges where an inner stage takes the new data (the energy of Q's change, spread over L edges)
        if {$nm ne "c2" && $e > $L && $e < 2 * $L} { lappend xr ${nm}r }
        if {$nm ne "c4" && $e > 2 * $L + 1 && $e < 3 * $L + 1} { lappend xf ${nm}r }
        lappend names ${nm}r ${nm}f
    }
    set t0 0.05e-9
    set ck {0 0}; set dd {0 0}; set cv 0; set dv 0
    set n 0
    foreach e $names {
        set ts "{[fmt $t0]+$n*([fmt $r]+sset)}"
        set te "{[fmt $t0]+$n*([fmt $r]+sset)+[fmt $r]}"
        switch -regexp -- $e {
            {^[cx]\d+r$} { lappend ck $ts [ckv $vdd $cv] $te [ckv $vdd $vdd]; set cv $vdd }
            {^[cx]\d+f$} { lappend ck $ts [ckv $vdd $cv] $te [ckv $vdd 0]; set cv 0 }
            {^dr$}  { lappend dd $ts $dv $te $vdd; set dv $vdd }
            {^df$}  { lappend dd $ts $dv $te 0; set dv 0 }
        }
        set idx($e) $n
        incr n
    }
    set nev $n
    # a cell without D (reset synchroniser): the D waveform drives RESET_B instead, low for the
    # first L edges (Q cleared), released before edge L+1 (Q rises L edges later, at c2), low
    # again from "df" on (Q falls at once, through the reset: no clk->Q fall arc)
    if {$::HASD} {
        set d [header $corner "NLDM slew $i ($o)"]
    } else {
        set d [header $corner "NLDM slew $i ($o)" "PWL([join $dd { }])"]
    }
    lappend d ".param cl=1f sset=1n"
    lappend d "Vclk clk 0 PWL([join [lreplace $ck 1 1 [ckv $vdd 0]] { }])"
    if {$::HASD} { lappend d "Vd d 0 PWL([join $dd { }])" }
    # the swept load on the measured output; the other output (Q_N) at the constraint load
    if {$o eq "q"} {
        lappend d "Cl q 0 'cl'"
        if {$::HASQN} { lappend d "Cln qn 0 [fmt $CONS_LOAD]" }
    } else {
        lappend d "Cl q 0 [fmt $CONS_LOAD]"
        lappend d "Cln qn 0 'cl'"
    }
    # the measured output switches up at edge "up" and down at edge "dn" (Q_N the other way round),
    # and is high after the c2/c3 windows (Q) or after the c4/c5 windows (Q_N)
    lassign [expr {$o eq "q" ? {c2r c4r} : {c4r c2r}}] up dn
    # without D, the output's change at c4 is not clocked (the reset did it): not measured
    set noclk [expr {$::HASD ? {} : ($o eq "q" ? {tq4 sf} : {tq2 sr})}]
    lappend d ".control"
    set h [expr {$vdd / 2}]; set lo [expr {0.2 * $vdd}]; set hi [expr {0.8 * $vdd}]
    foreach j $loads {
        set cl [lindex $LOADS $j]
        # settling and step cap (a slow cell, e.g. the skew-tolerant flop's 0.67 ns clk->Q, is not cut off)
        lassign [nldm_window $corner $cl] S tmax
        set step [expr {$r + $S}]
        foreach e $names { set T($e) [expr {$t0 + $idx($e) * $step}] }
        set tstop [expr {$t0 + $nev * $step}]
        lappend d "alterparam cl = [fmt $cl]"
        lappend d "alterparam sset = [fmt $S]"
        lappend d "reset"
        lappend d "tran [fmt [expr {min($tmax, 1e-12)}]] [fmt $tstop] 0 [fmt $tmax]"
        set m {}
        lappend m "meas tran tq2 when v($o)=$h rise=1 td=[fmt $T($up)]"
        lappend m "meas tran tq4 when v($o)=$h fall=1 td=[fmt $T($dn)]"
        lappend m "meas tran sr trig v($o) val=$lo rise=1 td=[fmt $T($up)] targ v($o) val=$hi rise=1 td=[fmt $T($up)]"
        lappend m "meas tran sf trig v($o) val=$hi fall=1 td=[fmt $T($dn)] targ v($o) val=$lo fall=1 td=[fmt $T($dn)]"
        # the output settled at the end of its windows, and unchanged after passive edges
        lappend m "meas tran q2e find v($o) at=[fmt [expr {$T(c2r) + $step - 1e-12}]]"
        lappend m "meas tran q4e find v($o) at=[fmt [expr {$T(c4r) + $step - 1e-12}]]"
        lappend m "meas tran q3e find v($o) at=[fmt [expr {$T(c3f) + $step - 1e-12}]]"
        lappend m "meas tran q5e find v($o) at=[fmt [expr {$T(c5f) + $step - 1e-12}]]"
        foreach e [concat {c2r c4r c3r c3f c5r c5f dr df} $xr $xf] {
            lappend m "meas tran e_$e integ i(vdut) from=[fmt $T($e)] to=[fmt [expr {$T($e) + $step}]]"
        }
        foreach e {c3r c3f c5r c5f} { lappend m "meas tran qc_$e integ i(vclk) from=[fmt $T($e)] to=[fmt [expr {$T($e) + $step}]]" }
        if {$::HASD} { foreach e {dr df} { lappend m "meas tran qd_$e integ i(vd) from=[fmt $T($e)] to=[fmt [expr {$T($e) + $step}]]" } }
        set m [lmap l $m {if {[lindex $l 2] in $noclk} continue; set l}]
        foreach l $m {
            lappend d $l
            lappend d "echo M [lindex $l 2] \$&[lindex $l 2]"
        }
        lappend d "echo M done 1"
        set Tc2($j) $T($up); set Tc4($j) $T($dn)
    }
    lappend d ".endc"
    lappend d ".end"
    # one ngspice run per deck; the echo lines come out load by load, in order
    set txt [sim nldm_${o}_${corner}_$i $d]
    set blocks [lrange [split [string map [list "M done 1" \x01] $txt] \x01] 0 end-1]
    if {[llength $blocks] != [llength $loads]} { error "NLDM deck slew $i ran [llength $blocks] of [llength $loads] loads: [ngerr $txt]" }
    foreach j $loads b $blocks {
        set v [meas $b]
        foreach key [concat {tq2 tq4 sr sf q2e q4e q3e q5e e_c2r e_c4r e_c3r e_c3f e_c5r e_c5f e_dr e_df qc_c3r qc_c3f qc_c5r qc_c5f} [expr {$::HASD ? {qd_dr qd_df} : {}}] [lmap e [concat $xr $xf] {set e e_$e}]] {
            if {$key in $noclk} continue
            if {![dict exists $v $key]} { error "NLDM slew $i load $j: no $key ([ngerr $b])" }
        }
        set cl [lindex $LOADS $j]
        dict with v {
            if {$o eq "qn"} { lassign [list $q4e $q5e $q2e $q3e] q2e q3e q4e q5e }
            if {$q2e < 0.98*$vdd || $q3e < 0.98*$vdd || $q4e > 0.02*$vdd || $q5e > 0.02*$vdd} {
                error "NLDM slew $i load $j: [string toupper $o] not settled or wrong (V [fmt $q2e] [fmt $q3e] [fmt $q4e] [fmt $q5e])"
            }
            if {$o eq "qn"} {
                if {"tq2" ni $noclk} {
                    set R($corner,qn_cell_rise,$i,$j) [expr {($tq2 - $Tc2($j) - $r/2) * 1e9}]
                    set R($corner,qn_rise_tr,$i,$j) [expr {$sr * 1e9}]
                }
                if {"tq4" ni $noclk} {
                    set R($corner,qn_cell_fall,$i,$j) [expr {($tq4 - $Tc4($j) - $r/2) * 1e9}]
                    set R($corner,qn_fall_tr,$i,$j) [expr {$sf * 1e9}]
                }
                continue
            }
            set E [dict create]
            foreach e [concat {c2r c4r c3r c3f c5r c5f dr df} $xr $xf] { dict set E $e [expr {-[set e_$e] * $vdd * 1e12}] }
            # a synchroniser's inner stages take the data on earlier edges: their energy (above a
            # passive edge's) is part of Q's change
            set exr 0; set exf 0
            foreach e $xr { set exr [expr {$exr + [dict get $E $e]}] }
            foreach e $xf { set exf [expr {$exf + [dict get $E $e]}] }
            set ckr [expr {([dict get $E c3r] + [dict get $E c5r]) / 2}]
            set ckf [expr {([dict get $E c3f] + [dict get $E c5f]) / 2}]
            set R($corner,cell_rise,$i,$j) [expr {($tq2 - $Tc2($j) - $r/2) * 1e9}]
            set R($corner,rise_tr,$i,$j) [expr {$sr * 1e9}]
            set R($corner,pow_rise,$i,$j) [expr {[dict get $E c2r] + $exr - $cl*1e12*$vdd*$vdd - $L * $ckr}]
            if {$::HASD} {
                set R($corner,cell_fall,$i,$j) [expr {($tq4 - $Tc4($j) - $r/2) * 1e9}]
                set R($corner,fall_tr,$i,$j) [expr {$sf * 1e9}]
                set R($corner,pow_fall,$i,$j) [expr {[dict get $E c4r] + $exf - $L * $ckr}]
            }
            # the clock pin's own energy and charge by the pin's edges (swapped for a falling-edge cell)
            set R($corner,clk_pow_[pin_edge rise],$i,$j) $ckr
            set R($corner,clk_pow_[pin_edge fall],$i,$j) $ckf
            # input charge -> capacitance (pF)
            set R($corner,cap_clk_[pin_edge rise],$i,$j) [expr {abs($qc_c3r + $qc_c5r) / 2 / $vdd * 1e12}]
            set R($corner,cap_clk_[pin_edge fall],$i,$j) [expr {abs($qc_c3f + $qc_c5f) / 2 / $vdd * 1e12}]
            if {!$::HASD} continue
            set R($corner,d_pow_rise,$i,$j) [dict get $E dr]
            set R($corner,d_pow_fall,$i,$j) [dict get $E df]
            set R($corner,cap_d_rise,$i,$j) [expr {-$qd_dr / $vdd * 1e12}]
            set R($corner,cap_d_fall,$i,$j) [expr {$qd_df / $vdd * 1e12}]
        }
    }
}


# The asynchronous clear (RESET_B falling -> Q falls, Q_N rises) at RESET_B slew index i, over the
# loads on output o (q: the clear arc; qn: the preset arc, Q at CONS_LOAD). Events, each one window
# long: L clock edges with D = 1 (RESET_B high) set Q = 1, CLK low; "rf" RESET_B falls (Q cleared);
# "rr" RESET_B rises (Q stays 0, CLK idle); "rf2" RESET_B falls again with Q already 0 (passive);
# "rr2" rises. Energies: the clear arc = E(rf) - E(rf2) (the pin's own share not counted twice);
# RESET_B's own energy: fall E(rf2), rise the mean of E(rr), E(rr2); its capacitance from the
# charge drawn on rf2 (fall) and rr, rr2 (rise): Q unchanged.
proc task_rst {corner i loads {o q}} {
    global CORNER SLEWS LOADS R CONS_LOAD
    lassign $CORNER($corner) sec vdd temp k
    set s [lindex $SLEWS $i]
    set r [expr {$s / 0.6}]
    # the clock edges run at the fastest slew; only RESET_B takes the swept slew
    set rc [expr {[lindex $SLEWS 0] / 0.6}]
    set L $::LAT
    set names {}
    for {set e 1} {$e <= $L} {incr e} { lappend names x${e}r x${e}f }
    lappend names rf rr rf2 rr2
    set t0 0.05e-9
    set ck {0 0}; set rb [list 0 $vdd]
    set n 0
    foreach e $names {
        set w [expr {[string match x* $e] ? $rc : $r}]
        set ts "{[fmt $t0]+$n*([fmt $r]+sset)}"
        set te "{[fmt $t0]+$n*([fmt $r]+sset)+[fmt $w]}"
        switch -glob -- $e {
            x*r { lappend ck $ts [ckv $vdd 0] $te [ckv $vdd $vdd] }
            x*f { lappend ck $ts [ckv $vdd $vdd] $te [ckv $vdd 0] }
            rf* { lappend rb $ts $vdd $te 0 }
            rr* { lappend rb $ts 0 $te $vdd }
        }
        set idx($e) $n
        incr n
    }
    set nev $n
    set d [header $corner "clear slew $i ($o)" "PWL([join $rb { }])"]
    lappend d ".param cl=1f sset=1n"
    lappend d "Vclk clk 0 PWL([join [lreplace $ck 1 1 [ckv $vdd 0]] { }])"
    if {$::HASD} { lappend d "Vd d 0 $vdd" }
    if {$o eq "q"} {
        lappend d "Cl q 0 'cl'"
        if {$::HASQN} { lappend d "Cln qn 0 [fmt $CONS_LOAD]" }
    } else {
        lappend d "Cl q 0 [fmt $CONS_LOAD]"
        lappend d "Cln qn 0 'cl'"
    }
    set dir [expr {$o eq "q" ? "fall" : "rise"}]
    lappend d ".control"
    set h [expr {$vdd / 2}]; set lo [expr {0.2 * $vdd}]; set hi [expr {0.8 * $vdd}]
    foreach j $loads {
        set cl [lindex $LOADS $j]
        lassign [nldm_window $corner $cl] S tmax
        set step [expr {$r + $S}]
        foreach e $names { set T($e) [expr {$t0 + $idx($e) * $step}] }
        set tstop [expr {$t0 + $nev * $step}]
        lappend d "alterparam cl = [fmt $cl]"
        lappend d "alterparam sset = [fmt $S]"
        lappend d "reset"
        lappend d "tran [fmt [expr {min($tmax, 1e-12)}]] [fmt $tstop] 0 [fmt $tmax]"
        set m {}
        if {$dir eq "fall"} {
            lappend m "meas tran tq when v($o)=$h fall=1 td=[fmt $T(rf)]"
            lappend m "meas tran tr trig v($o) val=$hi fall=1 td=[fmt $T(rf)] targ v($o) val=$lo fall=1 td=[fmt $T(rf)]"
        } else {
            lappend m "meas tran tq when v($o)=$h rise=1 td=[fmt $T(rf)]"
            lappend m "meas tran tr trig v($o) val=$lo rise=1 td=[fmt $T(rf)] targ v($o) val=$hi rise=1 td=[fmt $T(rf)]"
        }
        # Q set before the clear, cleared after it, still cleared after the release and the passive pulse
        lappend m "meas tran qs find v(q) at=[fmt [expr {$T(rf) - 1e-12}]]"
        lappend m "meas tran qc find v(q) at=[fmt [expr {$T(rr) - 1e-12}]]"
        lappend m "meas tran qe find v(q) at=[fmt [expr {$tstop - 1e-12}]]"
        foreach e {rf rr rf2 rr2} {
            lappend m "meas tran e_$e integ i(vdut) from=[fmt $T($e)] to=[fmt [expr {$T($e) + $step}]]"
            lappend m "meas tran qr_$e integ i(vrb) from=[fmt $T($e)] to=[fmt [expr {$T($e) + $step}]]"
        }
        foreach l $m {
            lappend d $l
            lappend d "echo M [lindex $l 2] \$&[lindex $l 2]"
        }
        lappend d "echo M done 1"
        set Tr($j) $T(rf)
    }
    lappend d ".endc"
    lappend d ".end"
    set txt [sim clear_${o}_${corner}_$i $d]
    set blocks [lrange [split [string map [list "M done 1" \x01] $txt] \x01] 0 end-1]
    if {[llength $blocks] != [llength $loads]} { error "clear deck slew $i ran [llength $blocks] of [llength $loads] loads: [ngerr $txt]" }
    set pre [expr {$o eq "q" ? "" : "qn_"}]
    foreach j $loads b $blocks {
        set v [meas $b]
        foreach key {tq tr qs qc qe e_rf e_rr e_rf2 e_rr2 qr_rf qr_rr qr_rf2 qr_rr2} {
            if {![dict exists $v $key]} { error "clear slew $i load $j: no $key ([ngerr $b])" }
        }
        set cl [lindex $LOADS $j]
        dict with v {
            if {$qs < 0.98 * $vdd || $qc > 0.02 * $vdd || $qe > 0.02 * $vdd} {
                error "clear slew $i load $j: Q not set, cleared or kept cleared (V [fmt $qs] [fmt $qc] [fmt $qe])"
            }
            set R($corner,${pre}rst_cell_$dir,$i,$j) [expr {($tq - $Tr($j) - $r/2) * 1e9}]
            set R($corner,${pre}rst_${dir}_tr,$i,$j) [expr {$tr * 1e9}]
            if {$o ne "q"} continue
            foreach e {rf rr rf2 rr2} { set E($e) [expr {-[set e_$e] * $vdd * 1e12}] }
            # Q's clear: the load's charge goes to ground, nothing of it from the supply
            set R($corner,rst_pow_fall,$i,$j) [expr {$E(rf) - $E(rf2)}]
            set R($corner,rb_pow_fall,$i,$j) $E(rf2)
            set R($corner,rb_pow_rise,$i,$j) [expr {($E(rr) + $E(rr2)) / 2}]
            set R($corner,cap_rb_fall,$i,$j) [expr {$qr_rf2 / $vdd * 1e12}]
            set R($corner,cap_rb_rise,$i,$j) [expr {-($qr_rr + $qr_rr2) / 2 / $vdd * 1e12}]
        }
    }
}

# One run of a constraint / pulse-width experiment. kind: setup|hold|mpwh|mpwl; dir: rise|fall
# (the D transition for setup/hold; for mpw the Q transition checked). x: the margin (s);
# "ref" for the ample-margin reference. Returns {ok t_cq} (t_cq "" when Q did not switch).
proc cons_run {corner kind dir sd sc x tag {obs q}} {
    global CORNER CONS_LOAD
    # obs p: the synchroniser's first stage judged on its own output (latency 1; see the header)
    set lat [expr {$obs eq "p" ? 1 : $::LAT}]
    lassign $CORNER($corner) sec vdd temp k
    set rc [expr {$sc / 0.6}]; set rd [expr {$sd / 0.6}]
    set Sq [expr {1.2e-9 * $k}]      ;# Q settling (constraint load is small)
    set gap [expr {0.1e-9 * $k}]
    set new [expr {$dir eq "rise" ? 1 : 0}]
    set old [expr {1 - $new}]
    set ck {}; set dd {}; set rb {}; set rb0 $vdd
    set a1 0.05e-9
    lappend ck [list $a1 $rc $vdd]
    switch -- $kind {
        rec {
            # recovery (sd: the RESET_B slew): Q held cleared, D = 1; RESET_B rises at c2 - x; the
            # edge at c2 must move Q 0 -> 1 (as setup, with RESET_B's release as the data)
            set rb0 0; set d0 $vdd
            set f1 [expr {$a1 + $rc + $Sq}]
            lappend ck [list $f1 $rc 0]
            set dstart_ref [expr {$f1 + $rc + $gap}]
            set a2 [expr {$dstart_ref + $rd + 1.5e-9 * $k}]
            set c2 [expr {$a2 + $rc / 2}]
            set xref [expr {$c2 - $dstart_ref - $rd / 2}]
            if {$x eq "ref"} { set x $xref }
            lappend ck [list $a2 $rc $vdd]
            lappend rb [list [expr {$c2 - $x - $rd / 2}] $rd $vdd]
            set qdir rise; set qend $vdd
            set tstop [expr {max($c2, $c2 - $x + $rd / 2) + $rc / 2 + $Sq}]
        }
        rem {
            # removal: Q held cleared, D = 1; RESET_B rises at c2 + x: the edge at c2 must leave Q
            # at 0 (no crossing of VDD/2 to the end, after the synchroniser's further edges); the
            # reference holds RESET_B low throughout
            set rb0 0; set d0 $vdd
            set f1 [expr {$a1 + $rc + $Sq}]
            lappend ck [list $f1 $rc 0]
            set a2 [expr {$f1 + $rc + 1.5e-9 * $k + $rd}]
            set c2 [expr {$a2 + $rc / 2}]
            lappend ck [list $a2 $rc $vdd]
            if {$x ne "ref"} {
                lappend rb [list [expr {$c2 + $x - $rd / 2}] $rd $vdd]
                set tend [expr {$c2 + $x + $rd / 2}]
            } else { set tend $c2 }
            set qdir rise; set qend 0
            set tstop [expr {max($c2 + $rc / 2 + $Sq, $tend + $Sq)}]
        }
        mpwr {
            # RESET_B low for x (50%-50%; sd its slew) with Q = 1 (L edges with D = 1, then CLK
            # low): Q must fall and stay 0; t_CQ from the pulse's first edge. Q settles on its
            # own (no clock edge follows), the LAT loop below is not used.
            set d0 $vdd
            set t $a1
            for {set n 1} {$n <= $::LAT} {incr n} {
                if {$n > 1} { lappend ck [list $t $rc $vdd] }
                lappend ck [list [expr {$t + $rc + $Sq}] $rc 0]
                set t [expr {$t + 2 * ($rc + $Sq)}]
            }
            set a2 [expr {$t + $gap}]
            if {$x eq "ref"} { set x [expr {$rd + 2 * $Sq}] }
            lassign [pulse $a2 $rd $x $vdd 0] rb
            set c2 [expr {$a2 + $rd / 2}]
            set qdir fall; set qend 0
            set tstop [expr {$c2 + $x + $rd + 2 * $Sq}]
        }
        setup {
            # E1 captures old; D -> new at c2 - x; E2 at c2 must move Q old -> new
            set f1 [expr {$a1 + $rc + $Sq}]
            lappend ck [list $f1 $rc 0]
            set dstart_ref [expr {$f1 + $rc + $gap}]
            set a2 [expr {$dstart_ref + $rd + 1.5e-9 * $k}]
            set c2 [expr {$a2 + $rc / 2}]
            set xref [expr {$c2 - $dstart_ref - $rd / 2}]
            if {$x eq "ref"} { set x $xref }
            lappend ck [list $a2 $rc $vdd]
            lappend dd [list [expr {$c2 - $x - $rd / 2}] $rd [expr {$new * $vdd}]]
            set d0 [expr {$old * $vdd}]
            set qdir [expr {$new ? "rise" : "fall"}]
            set qend [expr {$new * $vdd}]
            set tstop [expr {max($c2, $c2 - $x + $rd / 2) + $rc / 2 + $Sq}]
        }
        hold {
            # E1 captures new (so Q starts at new); D -> old while CLK is high, half a settling time
            # after the edge (master opaque, and past a pulsed flop's transparency window); E2
            # captures old; D -> new at c2 + x
            set d0 [expr {$new * $vdd}]
            lappend dd [list [expr {$a1 + $rc + $Sq / 2}] $rd [expr {$old * $vdd}]]
            set f1 [expr {$a1 + $rc + $Sq / 2 + $rd + max($Sq / 2, $gap)}]
            lappend ck [list $f1 $rc 0]
            set a2 [expr {$f1 + $rc + 1.5e-9 * $k + $rd}]
            set c2 [expr {$a2 + $rc / 2}]
            lappend ck [list $a2 $rc $vdd]
            set xmax [expr {$rc / 2 + $rd / 2 + $Sq}]
            if {$x ne "ref"} {
                lappend dd [list [expr {$c2 + $x - $rd / 2}] $rd [expr {$new * $vdd}]]
                set tend [expr {$c2 + $x + $rd / 2}]
            } else { set tend $c2 }
            set qdir [expr {$old ? "rise" : "fall"}]
            set qend [expr {$old * $vdd}]
            set tstop [expr {max($c2 + $rc / 2 + $Sq, $tend + $Sq)}]
        }
        mpwh {
            # E1 captures 0; D -> 1 in the low phase; E2 high for x (50%-50%), then low for good
            set d0 0
            set f1 [expr {$a1 + $rc + $Sq}]
            lappend ck [list $f1 $rc 0]
            lappend dd [list [expr {$f1 + $rc + $gap}] $rd $vdd]
            set a2 [expr {$f1 + $rc + $gap + $rd + 1.5e-9 * $k}]
            set c2 [expr {$a2 + $rc / 2}]
            if {$x eq "ref"} { set x [expr {$rc + 2 * $Sq}] }
            lassign [pulse $a2 $rc $x 0 $vdd] pe
            lappend ck {*}$pe
            set qdir rise; set qend $vdd
            set tstop [expr {$c2 + $x + $rc + 2 * $Sq}]
        }
        mpwl {
            # E1 captures 0; D -> 1 while CLK is high (after any transparency window); CLK low for x (50%-50%); E2 must capture 1
            set d0 0
            lappend dd [list [expr {$a1 + $rc + $Sq / 2}] $rd $vdd]
            set f1 [expr {$a1 + $rc + $Sq / 2 + $rd + max($Sq / 2, $gap)}]
            if {$x eq "ref"} { set x [expr {$rc + 1.5e-9 * $k}] }
            lassign [pulse $f1 $rc $x $vdd 0] pe a2 c2
            lappend ck {*}$pe
            set qdir rise; set qend $vdd
            set tstop [expr {$c2 + $rc / 2 + 1.5 * $Sq}]
        }
    }
    # a synchroniser (latency L > 1): L-1 more ordinary clock edges after the tested one; Q
    # switches after the last, and t_CQ is taken from that edge
    for {set n 1} {$n < $lat && $kind ne "mpwr"} {incr n} {
        set le [lindex [lsort -real -index 0 $ck] end]
        set tl [expr {[lindex $le 0] + [lindex $le 1]}]
        if {[lindex $le 2] > $vdd / 2} {
            lappend ck [list [expr {$tl + $Sq}] $rc 0]
            set tl [expr {$tl + $Sq + $rc}]
        }
        set a2 [expr {$tl + $Sq}]
        set c2 [expr {$a2 + $rc / 2}]
        lappend ck [list $a2 $rc $vdd]
        set tstop [expr {max($tstop, $c2 + $rc / 2 + $Sq)}]
    }
    # without D (reset synchroniser) a clock experiment's D waveform drives RESET_B: low (Q cleared)
    # where D is 0, released where D rises, so the tested edges take the constant 1 as they would D
    if {!$::HASD && $kind in {mpwh mpwl}} { set rb0 $d0; set rb $dd }
    if {$::HASRB && $rb0 != $vdd || [llength $rb]} {
        set d [header $corner "$kind $dir $tag" [pwl $rb0 $rb]]
    } else {
        set d [header $corner "$kind $dir $tag"]
    }
    lappend d "Vclk clk 0 [ckpwl $vdd 0 $ck]"
    if {$::HASD} { lappend d "Vd d 0 [pwl $d0 $dd]" }
    lappend d "Cl q 0 [fmt $CONS_LOAD]"
    if {$::HASQN} { lappend d "Cln qn 0 [fmt $CONS_LOAD]" }
    # step cap 10 ps: t_CQ within 0.2 ps of a run capped at 1 ps (measured), 3-7x faster
    lappend d ".tran 1p [fmt [expr {$tstop + 20e-12}]] 0 10p"
    set h [expr {$vdd / 2}]
    lappend d ".meas tran tq when v($obs)=$h $qdir=1 td=[fmt $a2]"
    lappend d ".meas tran qend find v($obs) at=[fmt $tstop]"
    # any crossing back after the switch (a glitch that Q recovers from still counts as a fail)
    set back [expr {$qdir eq "rise" ? "fall" : "rise"}]
    lappend d ".meas tran tback when v($obs)=$h $back=1 td=[fmt $a2]"
    lappend d ".end"
    set txt [sim [string map {. p - m} "${kind}_${corner}_${dir}_${tag}"] $d]
    set v [meas $txt]
    if {![dict exists $v qend]} { error "$kind run did not complete: [ngerr $txt]" }
    set qe [dict get $v qend]
    set okend [expr {abs($qe - $qend) < 0.1 * $vdd}]
    # removal: right when Q never left 0 (no t_CQ to push out)
    if {$kind eq "rem"} { return [list [expr {$okend && ![dict exists $v tq]}] 0 $x] }
    set tcq [expr {[dict exists $v tq] ? [dict get $v tq] - $c2 : ""}]
    if {$tcq ne "" && [dict exists $v tback] && [dict get $v tback] > [dict get $v tq]} { set okend 0 }
    return [list [expr {$okend && $tcq ne ""}] $tcq $x]
}

# One run judged: Q right and t_CQ within the pushout limit.
proc cons_ok {corner kind dir sd sc x tag lim {obs q}} {
    lassign [cons_run $corner $kind $dir $sd $sc $x $tag $obs] ok tcq
    expr {$ok && $tcq <= $lim}
}

# The seed of a table point's bisection: from its finished neighbours in the same table (corner,
# kind, dir), waited for: the plane through (id-1,ic), (id,ic-1), (id-1,ic-1), or the line through
# the two points before it on one axis, or the one point before it. "" for the first point, or
# when a neighbour failed. Only where the search starts: every end is checked by a run.
proc cons_seed {corner key id ic} {
    global R
    set need {}
    if {$id > 0} { lappend need [list [expr {$id - 1}] $ic] }
    if {$ic > 0} { lappend need [list $id [expr {$ic - 1}]] }
    if {$id > 0 && $ic > 0} { lappend need [list [expr {$id - 1}] [expr {$ic - 1}]] }
    if {$id > 1 && $ic == 0} { lappend need [list [expr {$id - 2}] 0] }
    if {$ic > 1 && $id == 0} { lappend need [list 0 [expr {$ic - 2}]] }
    if {![llength $need]} { return "" }
    foreach n $need {
        set k "$corner,$key,[join $n ,]"
        while {![info exists R($k)]} {
            if {[info exists ::FAILED($k)]} { return "" }
            after 250 [info coroutine]; yield
        }
        set v([join $n ,]) [expr {$R($k) * 1e-9}]
    }
    set a [expr {$id - 1}],$ic; set b $id,[expr {$ic - 1}]
    if {$id > 0 && $ic > 0} { return [expr {$v($a) + $v($b) - $v([expr {$id - 1}],[expr {$ic - 1}])}] }
    if {$id > 1} { return [expr {2 * $v($a) - $v([expr {$id - 2}],0)}] }
    if {$ic > 1} { return [expr {2 * $v($b) - $v(0,[expr {$ic - 2}])}] }
    return [expr {$id > 0 ? $v($a) : $v($b)}]
}

# Bisection of one constraint: pass region is "large x" for setup/hold/mpw. The bracket is the
# kind's ample ends, checked; with a seed (-seed) it starts at seed +- 4 ps x corner scale and
# gallops outwards (doubling) until one end passes and the other fails, bounded by the ample
# ends (then checked as without a seed). Either way the result is the passing end of an
# interval of at most RES whose ends were both run.
proc task_cons {corner kind dir id ic} {
    global CSLEWS CAX R RES PUSH CORNER
    set sd [lindex $CSLEWS $id]; set sc [lindex $CAX $ic]
    set k [lindex $CORNER($corner) 3]
    set key $kind\_$dir
    # a synchroniser's first stage on its own output (all but the RESET_B pulse: see the header)
    set obs [expr {$::CPROBE && $kind ne "mpwr" ? "p" : "q"}]
    set g ""
    if {$::SEED} { set g [cons_seed $corner $key $id $ic] }
    lassign [cons_run $corner $kind $dir $sd $sc ref $id$ic $obs] ok ref xref
    if {!$ok} { error "$kind $dir $id,$ic: the reference run (ample margin $xref) does not capture" }
    set lim [expr {$PUSH * $ref}]
    set rc [expr {$sc / 0.6}]; set rd [expr {$sd / 0.6}]
    # bracket: hi passes, lo fails (checked, widened if needed)
    switch -- $kind {
        setup - rec { set hi $xref; set lo [expr {-($rc / 2 + $rd / 2 + 0.2e-9 * $k)}]; set wide 1 }
        hold - rem { set hi [expr {$rc / 2 + $rd / 2 + 1.2e-9 * $k}]; set lo [expr {-($rc / 2 + $rd / 2 + 0.8e-9 * $k)}] }
        mpwh - mpwl - mpwr { set hi $xref; set lo [expr {0.02e-9}] }
    }
    set okf [list cons_ok $corner $kind $dir $sd $sc]
    set tag "$id$ic"
    set hiok 0; set look 0
    if {$g ne "" && $g > $lo && $g < $hi} {
        set step [expr {4e-12 * $k}]
        set b [expr {min($g + $step, $hi)}]
        if {[{*}$okf $b $tag $lim $obs]} {
            set hi $b; set hiok 1
            while {1} {
                set step [expr {2 * $step}]
                set a [expr {$hi - $step}]
                if {$a <= $lo} break
                if {![{*}$okf $a $tag $lim $obs]} { set lo $a; set look 1; break }
                set hi $a
            }
        } else {
            set lo $b; set look 1
            while {1} {
                set step [expr {2 * $step}]
                set b [expr {$lo + $step}]
                if {$b >= $hi} break
                if {[{*}$okf $b $tag $lim $obs]} { set hi $b; set hiok 1; break }
                set lo $b
            }
        }
    }
    if {!$hiok && ![{*}$okf $hi $tag $lim $obs]} { error "$kind $dir $id,$ic: passing end [fmt $hi] fails" }
    if {!$look} {
        # a cell that takes data after its clock edge (negative setup, e.g. the skew-tolerant flops):
        # move the failing end later in steps of 0.2 ns x corner scale, at most 10
        if {[info exists wide]} {
            set w 0
            while {$w < 10 && [{*}$okf $lo $tag $lim $obs]} { set hi $lo; set lo [expr {$lo - 0.2e-9 * $k}]; incr w }
        }
        if {$kind ni {mpwh mpwl mpwr} && [{*}$okf $lo $tag $lim $obs]} { error "$kind $dir $id,$ic: failing end [fmt $lo] passes" }
        if {$kind in {mpwh mpwl mpwr} && [{*}$okf $lo $tag $lim $obs]} { set hi $lo }
    }
    while {$hi - $lo > $RES} {
        set mid [expr {($hi + $lo) / 2}]
        if {[{*}$okf $mid $tag $lim $obs]} { set hi $mid } else { set lo $mid }
    }
    set R($corner,$key,$id,$ic) [expr {$hi * 1e9}]
    set R($corner,$key\_ref,$id,$ic) [expr {$ref * 1e9}]
}

# Leakage in one static state (CLK, D, Q): the state is set by a short transient (capture Q, then
# CLK and D to the state's values), then the DC operating point with the pins held is solved
# from a .nodeset of every node at the transient's last point, so that each latch stays in the
# state the transient left it in (checked: Q at the wanted rail). A transient alone settles far
# too slowly for leakage (high-impedance internal nodes: still 6 nA after 2 ns, 0.19 nA after
# 2 us); the operating point is the settled value.
# A cell with RESET_B: rb is its level (0: Q cleared, q must be 0), in the state's name; without D
# (dv ignored) a state with Q = 0 and RESET_B high is set by releasing RESET_B after the edges.
proc task_leak {corner c dv q {rb 1}} {
    global CORNER R
    lassign $CORNER($corner) sec vdd temp k
    # the state by the pin's level (the complement of the bench clock for a falling-edge cell)
    set st [list [expr {[ckv 1 $c] ? "CLK" : "!CLK"}]]
    if {$::HASD} { lappend st [expr {$dv ? "D" : "!D"}] }
    if {$::HASRB} { lappend st [expr {$rb ? "RESET_B" : "!RESET_B"}] }
    lappend st [expr {$q ? "Q" : "!Q"}]
    set st [join $st &]
    set tag leak_${corner}_$c$dv$q
    set r 50e-12
    set t1 0.1e-9
    # Q takes q after LAT rising edges (a synchroniser passes it through every stage)
    set ck {}
    for {set n 1} {$n < $::LAT} {incr n} {
        lappend ck [list $t1 $r $vdd] [list [expr {$t1 + 0.75e-9 * $k}] $r 0]
        set t1 [expr {$t1 + 1.5e-9 * $k}]
    }
    lappend ck [list $t1 $r $vdd]
    set t2 [expr {$t1 + 1.5e-9 * $k}]
    if {!$c} { lappend ck [list $t2 $r 0] }
    set t3 [expr {$t2 + 0.5e-9 * $k}]
    set dd {}
    if {$dv != $q} { lappend dd [list $t3 $r [expr {$dv * $vdd}]] }
    set t4 [expr {$t3 + 1.5e-9 * $k}]
    set rbt ""
    if {$::HASRB && !$rb} { set rbt 0 }
    if {$::HASRB && $rb && !$::HASD && !$q} { set rbt [pwl 0 [list [list $t3 $r $vdd]]] }
    set d [header $corner "leakage $st: set the state" $rbt]
    lappend d "Vclk clk 0 [ckpwl $vdd 0 $ck]"
    if {$::HASD} { lappend d "Vd d 0 [pwl [expr {$q * $vdd}] $dd]" }
    if {$::HASQN} { lappend d "Cln qn 0 1f" }
    lappend d ".control"
    lappend d "set filetype=ascii"
    lappend d "tran 5p [fmt $t4] [fmt [expr {$t4 - 20e-12}]]"
    lappend d "write $tag.raw"
    lappend d ".endc"
    lappend d ".end"
    set txt [sim ${tag}_tran $d]
    if {![file readable $tag.raw]} { error "leakage state $st: transient did not run: [ngerr $txt]" }
    # the last point of every node voltage
    set fh [open $tag.raw]; set raw [split [read $fh] \n]; close $fh
    set names {}; set i [lsearch $raw "Variables:"]
    for {incr i} {$i < [llength $raw]} {incr i} {
        set l [string trim [lindex $raw $i]]
        if {$l eq "Values:"} break
        lassign $l idx nm ty
        lappend names $nm $ty
    }
    set nv [expr {[llength $names] / 2}]
    set vals {}
    set cur {}
    foreach l [lrange $raw [expr {$i + 1}] end] {
        set l [string trim $l]
        if {$l eq ""} continue
        if {[llength $l] == 2} { set cur [list [lindex $l 1]] } else { lappend cur [lindex $l 0] }
        if {[llength $cur] == $nv} { set vals $cur }
    }
    if {[llength $vals] != $nv} { error "leakage state $st: could not read the transient's last point" }
    set ns {}
    foreach {nm ty} $names v $vals {
        if {$ty ne "voltage"} continue
        set nm [string tolower $nm]
        if {[regexp {^v\((.*)\)$} $nm -> inner]} { set nm $inner }
        if {$nm in {clk d rb vdd_dut 0}} continue
        lappend ns "v($nm)=[fmt $v]"
    }
    set d [header $corner "leakage $st" [expr {$::HASRB && !$rb ? 0 : ""}]]
    lappend d ".option gmin=1e-15"
    lappend d "Vclk clk 0 [ckv $vdd [expr {$c * $vdd}]]"
    if {$::HASQN} { lappend d "Cln qn 0 1f" }
    if {$::HASD} { lappend d "Vd d 0 [expr {$dv * $vdd}]" }
    foreach n $ns { lappend d ".nodeset $n" }
    lappend d ".control"
    lappend d "op"
    lappend d "echo M lk \$&i(vdut)"
    lappend d "echo M qv \$&v(q)"
    lappend d ".endc"
    lappend d ".end"
    set txt [sim $tag $d]
    set v [meas $txt]
    if {![dict exists $v lk] || ![dict exists $v qv]} { error "leakage state $st: [ngerr $txt]" }
    if {abs([dict get $v qv] - $q * $vdd) > 0.02 * $vdd} { error "leakage state $st: operating point has Q at [fmt [dict get $v qv]] V" }
    # pW
    set R($corner,leak,$st) [expr {-[dict get $v lk] * $vdd * 1e12}]
}

# ---- probe: at which of the kit's CLK slews does the cell capture at all (both data values,
# ample margins, every corner)? A pulsed or semi-dynamic flop stops working on a slow clock edge;
# its tables then stop at the last working point, and CLK's max_transition says so.
proc task_probe {corner i} {
    global SLEWS P
    set ok 1
    # without D: the recovery reference (Q rises L edges after RESET_B's release) for both
    if {!$::HASD} {
        lassign [cons_run $corner rec rise [lindex $SLEWS 0] [lindex $SLEWS $i] ref p$i] c tcq
        if {!$c} { set ok 0 } elseif {$i == 0} { set P($corner,tcq_rise) $tcq; set P($corner,tcq_fall) $tcq }
    }
    foreach dir [expr {$::HASD ? {rise fall} : {}}] {
        lassign [cons_run $corner setup $dir [lindex $SLEWS 0] [lindex $SLEWS $i] ref p$i] c tcq
        if {!$c} { set ok 0 } elseif {$i == 0} { set P($corner,tcq_$dir) $tcq }
    }
    set P($corner,$i) $ok
}
set t0 [clock milliseconds]
set probe [lsort -integer -unique [concat 0 $opt(-slews) [expr {[llength [lsearch -all -inline -regexp $opt(-only) {^(cons|mpw)$}]] ? {0 1 2 3 4 5 6} : {}}]]]
array set P {}
foreach corner $opt(-corners) { foreach i $probe { spawn task_probe $corner $i } }
if {$ntasks > 0} { vwait ::alldone }
if {[llength $failures]} { err "probe: [lindex $failures 0]" }
set m -1
foreach i $probe {
    set all 1
    foreach corner $opt(-corners) { if {!$P($corner,$i)} { set all 0 } }
    if {!$all} break
    set m $i
}
if {$m < 0} { err "$cell does not capture at a CLK slew of [fmt [lindex $SLEWS [lindex $probe 0]]] s at every corner" }
set maxslew [lindex $SLEWS $m]
# the slowest reference clk->Q per corner (fastest CLK slew, CONS_LOAD): sets the NLDM settling
foreach corner $opt(-corners) { set TCQ($corner) [expr {max($P($corner,tcq_rise), $P($corner,tcq_fall))}] }
set RSLEWS $opt(-slews)
set dropped [lmap i $opt(-slews) {if {$i <= $m} continue; set i}]
set opt(-slews) [lmap i $opt(-slews) {if {$i > $m} continue; set i}]
if {[llength $dropped]} { puts "lib_char: $cell fails to capture at CLK slew index $dropped (some corner): tables stop at [fmt $maxslew] s" }
# CLK axis of the constraint and pulse-width tables: the kit's 4 points if they all work, else 4
# (or fewer) of the working NLDM points, spread from the first to the last
if {[lindex $CSLEWS end] <= $maxslew * (1 + 1e-9)} {
    set CAX $CSLEWS
} else {
    set CAX {}
    set n [expr {min(4, $m + 1)}]
    for {set k 0} {$k < $n} {incr k} {
        set i [expr {$n == 1 ? 0 : int(round(double($k) * $m / ($n - 1)))}]
        lappend CAX [lindex $SLEWS $i]
    }
    set CAX [lsort -real -unique $CAX]
}

# ---- schedule everything, then wait
set failures {}
unset -nocomplain ::alldone
foreach corner $opt(-corners) {
    if {"nldm" in $opt(-only)} {
        foreach i $opt(-slews) {
            spawn task_nldm $corner $i $opt(-loads)
            if {$HASQN} { spawn task_nldm $corner $i $opt(-loads) qn }
        }
        # the clear arc over every asked RESET_B slew (not limited by the CLK probe)
        if {$HASRB} {
            foreach i $RSLEWS {
                spawn task_rst $corner $i $opt(-loads)
                if {$HASQN} { spawn task_rst $corner $i $opt(-loads) qn }
            }
        }
    }
    if {"cons" in $opt(-only)} {
        foreach kind [expr {$HASD ? {setup hold} : {}}] { foreach dir {rise fall} {
            foreach id {0 1 2 3} { for {set ic 0} {$ic < [llength $CAX]} {incr ic} { spawn task_cons $corner $kind $dir $id $ic } }
        } }
        # recovery and removal of RESET_B's release (index 1 its slew, index 2 CLK's)
        foreach kind [expr {$HASRB ? {rec rem} : {}}] {
            foreach id {0 1 2 3} { for {set ic 0} {$ic < [llength $CAX]} {incr ic} { spawn task_cons $corner $kind rise $id $ic } }
        }
    }
    if {"mpw" in $opt(-only)} {
        foreach kind {mpwh mpwl} { for {set ic 0} {$ic < [llength $CAX]} {incr ic} { spawn task_cons $corner $kind rise 0 $ic } }
        # RESET_B low pulse, over RESET_B's slew (CLK at the fastest)
        if {$HASRB} { foreach id {0 1 2 3} { spawn task_cons $corner mpwr rise $id 0 } }
    }
    if {"misc" in $opt(-only)} {
        foreach c {0 1} {
            foreach dv [expr {$HASD ? {0 1} : {0}}] {
                foreach q {0 1} { spawn task_leak $corner $c $dv $q }
                if {$HASRB} { spawn task_leak $corner $c $dv 0 0 }
            }
        }
    }
}
if {$ntasks > 0} { vwait ::alldone }
set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
if {[llength $failures]} {
    foreach m [lrange $failures 0 4] { puts stderr "  $m" }
    err "[llength $failures] task(s) failed; first: [lindex $failures 0]" }

# ---- write one dict per corner
foreach corner $opt(-corners) {
    lassign $CORNER($corner) sec vdd temp
    set D [dict create cell $cell corner $corner models $sec vdd $vdd temp $temp \
        netlist $netlist slews [lmap s $SLEWS {expr {$s*1e9}}] \
        loads [lmap c $LOADS {expr {$c*1e12}}] cslews [lmap s $CSLEWS {expr {$s*1e9}}] \
        cons_clk_slews [lmap s $CAX {expr {$s*1e9}}] max_clk_slew [expr {$maxslew*1e9}] \
        cons_load [expr {$CONS_LOAD*1e12}] pushout $PUSH resolution_ns [expr {$RES*1e9}] \
        nldm_slews $opt(-slews) nldm_loads $opt(-loads) parts $opt(-only) \
        latency $LAT edge $EDGE outputs [expr {$HASQN ? {Q Q_N} : {Q}}] seconds $dt jobs $J]
    # new keys only for the new kinds of cell: a plain flop's result is as before
    if {$HASRB} { dict set D reset RESET_B; dict set D rst_slews $RSLEWS }
    if {!$HASD} { dict set D has_d 0 }
    if {$CPROBE} { dict set D cons_probe $PROBE }
    foreach key [array names R $corner,*] {
        set parts [split $key ,]
        set name [lindex $parts 1]
        # pulse widths by the pin's level: a falling-edge cell's bench-high pulse is its CLK low
        if {$EDGE eq "fall"} { set name [string map {mpwh_ mpwl_ mpwl_ mpwh_} $name] }
        if {[llength $parts] == 2} { dict set D $name $R($key); continue }
        dict set D $name [join [lrange $parts 2 end] ,] $R($key)
    }
    set fn [file join $out ${cell}_$corner.char]
    set f [open $fn.tmp w]
    dict for {k v} $D { puts $f [list $k $v] }
    close $f
    file rename -force $fn.tmp $fn
    puts "RESULT char_$corner $fn"
}
puts "lib_char: $cell [join $opt(-corners) ,] in [format %.1f $dt] s on $J ngspice processes"
exit 0
