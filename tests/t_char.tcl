# tests/t_char.tcl -- characterisation engine (issue 3), sourced by tests/run.tcl.
# In-process: the derivation procs on synthetic curves (flow/char_derive.tcl), the paper's
# equivalent-delay column, the kit-Liberty reader.  Jobs: a fresh layout + extraction of ox_dfftg_1,
# then a -quick t_DQ sweep of its R+C netlist at tt; a -quick sweep of the kit's sg13g2_dfrbp_1
# with the same bench; the datasheet PDF rendered from the committed source.
# Full characterisation is `make char` / `make datasheet-src`, not a test.
source flow/char_fixture.tcl
source flow/char_derive.tcl
source flow/char_kit.tcl

set CH $T/char
file mkdir $CH
set kitspice [dict get [char::kit] stdlib]
lappend jl char_ox1 [list sh -c "tclsh flow/signoff.tcl -cell ox_dfftg_1 -sch labs/1_dfftg/ox_dfftg_1.sch -layout labs/1_dfftg/ox_dfftg_1.tcl -out $CH/ox1 -steps 'layout extract' >/dev/null && tclsh flow/char_sweep.tcl -netlist $CH/ox1/ox_dfftg_1_rc.spice -cell ox_dfftg_1 -corner tt -out $CH/ox1_tt -quick 1 -j 2"]
lappend jl char_kit1 [list tclsh flow/char_sweep.tcl -netlist $kitspice -cell sg13g2_dfrbp_1 -corner tt -out $CH/kit_tt -quick 1 -j 2]
lappend jl char_badcell [list tclsh flow/char_sweep.tcl -netlist $kitspice -cell no_such_cell -corner tt -out $CH/bad -quick 1]
lappend checkers check_char

proc char_results {out} {
    set d [dict create]
    foreach l [split $out \n] { if {[regexp {^RESULT (\S+) (\S+)} $l -> k v]} { dict set d $k $v } }
    return $d
}
proc near {a b tol} { expr {[string is double -strict $a] && [string is double -strict $b] && abs($a - $b) <= $tol} }

proc check_char {} {
    upvar #0 st st T T
    # ---- derivation on synthetic curves
    # flat bottom 100 ps on [0, 50], slope 1 to the right, slope -3 to the left:
    # Delta(W) = 0 up to W = 50, then 0.75 (W - 50); absorbed where 0.75 (W - 50) = 0.2 W: W = 68.18
    set c {}
    for {set x -30} {$x <= 200} {incr x} {
        set d [expr {100 + max(0, $x - 50) + 3 * max(0, -$x)}]
        lappend c [list $x $d [expr {$d - $x}]]
    }
    lassign [derive::absorbed $c 0.2 0.25] W D
    check "char derive: flat-bottomed curve absorbs 68.2 ps of skew (grid 0.25 ps)" [expr {$W > 67.9 && $W <= 68.19}] "W=$W"
    check "char derive: Delta(60 ps) = 7.5 ps on that curve" [near [derive::delta $c 60] 7.5 0.01] [derive::delta $c 60]
    check "char derive: Delta(40 ps) = 0 inside the flat bottom" [near [derive::delta $c 40] 0 1e-9] [derive::delta $c 40]
    check "char derive: equivalent delay 100 + Delta - W" [near [derive::eq_delay 100 $D $W] [expr {100 + 0.75*($W-50) - $W}] 0.01] [derive::eq_delay 100 $D $W]
    set mn [derive::dq_min $c]
    check "char derive: t_DQ minimum 100 ps" [near [lindex $mn 1] 100 1e-9] $mn
    # a V-shaped curve (slopes 3) absorbs nothing: Delta(W) = 0.75 W > 0.2 W
    set v {}
    for {set x -50} {$x <= 50} {incr x} { lappend v [list $x [expr {168 + 3*abs($x)}] 0] }
    check "char derive: a sharp V absorbs no skew" [expr {[lindex [derive::absorbed $v] 0] == 0}] [derive::absorbed $v]
    # 10 % pushout: t_CQ = 100 + 1000/(x+10) crosses 110 at x = 90
    set p {}
    for {set x 0} {$x <= 300} {incr x 5} { set q [expr {100 + 1000.0/($x + 10)}]; lappend p [list $x [expr {$x + $q}] $q] }
    set px [derive::pushout_x $p 110]
    check "char derive: 10% pushout point found (x = 90 ps)" [near $px 90 1.0] $px
    check "char derive: t_DQ = x + t_CQ consistency measure" [near [derive::consistent $p] 0 1e-9] [derive::consistent $p]
    # ---- METHOD.md's equivalent-delay check against the paper's own columns
    # formula: D-Q + 0.2 W - W; and the whole path: a curve whose Delta(W) reaches 0.2 W exactly
    # at the paper's absorbed skew (flat bottom 0.6 W wide, slopes 1) through derive::absorbed
    set got1 {}; set got2 {}
    foreach {dq W want} {168 0 168 99 30 75 87 20 71 73 54 30 65 33 39} {
        lappend got1 [expr {round([derive::eq_delay $dq [expr {0.2*$W}] $W])}]
        set cv {}
        for {set i -400} {$i <= 400} {incr i} {
            set x [expr {$i * 0.25}]
            if {$W == 0} { set d [expr {$dq + 3*abs($x)}] } else {
                set F [expr {0.6 * $W}]; set d [expr {$dq + max(0, $x - $F/2) + max(0, -$F/2 - $x)}] }
            lappend cv [list $x $d 0]
        }
        lassign [derive::absorbed $cv 0.2 0.1] w dl
        lappend got2 [expr {round([derive::eq_delay [lindex [derive::dq_min $cv] 1] $dl $w])}]
    }
    check "char derive: paper's equivalent delays 168 75 71 30 39 from D-Q and absorbed skew" [expr {$got1 eq {168 75 71 30 39}}] $got1
    check "char derive: same from synthetic curves through the absorbed-skew search" [expr {$got2 eq {168 75 71 30 39}}] $got2
    # ---- the kit's Liberty reader (a value read straight from the file)
    set ct [kitlib::cell [kitlib::libfile tt] sg13g2_dfrbp_1]
    set tb [kitlib::table $ct Q CLK rising_edge cell_rise]
    lassign [kitlib::lookup $tb 0.0186 0.001] near0
    check "char kit Liberty: dfrbp_1 cell_rise at the first index is 0.189861 ns" [near $near0 0.189861 1e-9] $near0
    lassign [kitlib::lookup $tb 0.09 0.04] n1 i1 i2 bil
    check "char kit Liberty: nearest index picks slew 0.0966 ns, load 0.039 pF" [expr {$i1 == 0.0966 && $i2 == 0.039}] "$i1 $i2"
    # ---- bad input
    lassign $st(char_badcell) code out
    set errs [lsearch -all -inline -regexp [split $out \n] {^ERROR: }]
    check "char_sweep: unknown cell gives one ERROR line, non-zero exit" [expr {$code != 0 && [llength $errs] == 1 && [string match "*no .subckt no_such_cell*" [lindex $errs 0]]}] $errs
    # ---- quick sweeps: ours (R+C, fresh extraction) and the kit's dfrbp_1 on the same bench
    lassign $st(char_ox1) code out
    set o [char_results $out]
    lassign $st(char_kit1) kcode kout
    set k [char_results $kout]
    check "char_sweep -quick: ox_dfftg_1 R+C at tt ran" [expr {$code == 0 && [dict exists $o clk_q_ps]}] [lindex [split $out \n] end]
    check "char_sweep -quick: kit sg13g2_dfrbp_1 at tt ran" [expr {$kcode == 0 && [dict exists $k clk_q_ps]}] [lindex [split $kout \n] end]
    if {![dict exists $o clk_q_ps] || ![dict exists $k clk_q_ps]} return
    foreach {name d} [list ox_dfftg_1 $o sg13g2_dfrbp_1 $k] {
        check "char $name: t_CQ flat at the early end of both sweeps" [expr {[dict get $d flat_r] && [dict get $d flat_f]}] "[dict get $d flat_r] [dict get $d flat_f]"
        set sum [expr {[dict get $d setup_ps] + [dict get $d tcq_at_setup_ps]}]
        check "char $name: t_DQ,min = setup + t_CQ at that point" [near [dict get $d dq_min_ps] $sum 0.05] "[dict get $d dq_min_ps] vs $sum"
        check "char $name: t_CQ at the t_DQ minimum is at or above the plateau" [expr {[dict get $d tcq_at_setup_ps] >= [dict get $d tcq_min_ps] - 0.5}] "[dict get $d tcq_at_setup_ps] vs [dict get $d tcq_min_ps]"
        check "char $name: failure point below setup (capture fails left of the minimum)" [expr {[dict get $d fail_ps] <= [dict get $d setup_ps]}] "[dict get $d fail_ps] [dict get $d setup_ps]"
        check "char $name: sampling window (setup10 + hold) > 0" [expr {[string is double -strict [dict get $d sampling_window_ps]] && [dict get $d sampling_window_ps] > 0}] [dict get $d sampling_window_ps]
        check "char $name: equivalent delay <= t_DQ,min" [expr {[dict get $d eq_delay_ps] <= [dict get $d dq_min_ps] + 1e-6}] "[dict get $d eq_delay_ps] [dict get $d dq_min_ps]"
    }
    # stated band: our flop's plateau is 0.7x .. 1.5x the kit dfrbp_1's on the same bench
    set ratio [expr {[dict get $o clk_q_ps] / [dict get $k clk_q_ps]}]
    check "char ox_dfftg_1: clk-Q plateau within 0.7x..1.5x of kit dfrbp_1 on the same bench" [expr {$ratio >= 0.7 && $ratio <= 1.5}] "ratio [format %.3f $ratio] ([dict get $o clk_q_ps] / [dict get $k clk_q_ps])"
    # ---- our bench vs the kit's own Liberty (nearest slew/load index), 15 %
    set load [expr {14 * [kitlib::inv1_cap_fF tt]}]
    set cmp [kitlib::compare tt sg13g2_dfrbp_1 $k [dict get $k slew_clk_pin_ps] [expr {([dict get $k slew_d_r_pin_ps] + [dict get $k slew_d_f_pin_ps])/2.0}] $load]
    foreach e {r f} {
        set dp [dict get $cmp diff_clk_q_${e}_pct]
        check "char kit Liberty: dfrbp_1 clk-Q ($e) bench vs Liberty within 15%" [expr {abs($dp) <= 15}] "[format %.1f $dp] % (bench [dict get $k clk_q_${e}_ps], Liberty [dict get $cmp lib_clk_q_${e}_ps] at [dict get $cmp lib_clk_q_index])"
        set sp [dict get $cmp diff_setup10_${e}_pct]
        check "char kit Liberty: dfrbp_1 setup ($e, 10% pushout) bench vs Liberty within 15%" [expr {$sp ne "" && abs($sp) <= 15}] "[format %.1f $sp] % (bench [dict get $k setup10_${e}_ps], Liberty [dict get $cmp lib_setup_${e}_ps] at [dict get $cmp lib_setup_index])"
    }
    # ---- the committed datasheet source is not stale: its tt clk-Q is the fresh sweep's within 2 %
    set src lib/ox_dfftg_1/datasheet.txt
    if {![file exists $src]} { check "char datasheet: committed source $src exists" 0; return }
    set fh [open $src]; set txt [read $fh]; close $fh
    if {[regexp {row Clk-Q delay, t_su -> inf \[ps\] \| (\S+) \| (\S+)} $txt -> ds_ours ds_kit]} {
        check "char datasheet: committed ox_dfftg_1 tt clk-Q matches a fresh sweep within 2%" [expr {abs($ds_ours - [dict get $o clk_q_ps]) <= 0.02 * $ds_ours}] "datasheet $ds_ours, fresh [dict get $o clk_q_ps]"
        check "char datasheet: committed kit tt clk-Q matches a fresh sweep within 2%" [expr {abs($ds_kit - [dict get $k clk_q_ps]) <= 0.02 * $ds_kit}] "datasheet $ds_kit, fresh [dict get $k clk_q_ps]"
    } else { check "char datasheet: source has the clk-Q row" 0 }
    # renders to a one-page PDF with the layout picture of the fresh GDS
    set pdfo $T/char/datasheet.pdf
    set rc [catch {
        exec klayout -zz -r flow/layout_picture.py -rd gds=$T/char/ox1/ox_dfftg_1.gds \
            -rd lyp=$::env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp -rd w=600 -rd h=230 -rd out=$T/char/layout.ppm
        exec tclsh flow/datasheet.tcl pdf -src $src -picture $T/char/layout.ppm -out $pdfo
    } msg]
    set ok [expr {!$rc && [file exists $pdfo]}]
    if {$ok} { set fh [open $pdfo rb]; set p [read $fh]; close $fh; set ok [expr {[string match %PDF-* $p] && [string first "/Count 1 " $p] > 0 && [string first "/Subtype /Image" $p] > 0}] }
    check "char datasheet: PDF renders from the committed source (one page, layout picture)" $ok $msg
}
