# flow/char_cell.tcl -- full datasheet characterisation of one netlist at one or more corners.
#
# usage: tclsh flow/char_cell.tcl -netlist <spice> -cell <cell> -out <dir> [-corners "tt ss"]
#                                 [-j <processes>] [-quick 0|1] [-lab <n_name>] [-edge rise|fall]
#                                 [-latency <edges>]
# -lab: whose stimulus tables (tests/cases/<n_name>/char_*.txt); default the cell's lab when it
# has them, else 1_dfftg (char::lab_of).  -edge: the DUT's active clock edge; default the cell's lab(edge) (labs/*/<cell>.sch), else rise.
# -latency L > 1 (a synchroniser): the sweep times Q from the L-th edge (flow/char_sweep.tcl); the
# pattern-spread bench (latency-1 timing) is then not run (its figures are "-").
# The netlist may be the kit's sg13g2_stdcell.spice (then <cell> is a kit cell, e.g.
# sg13g2_dfrbp_1, and its own Liberty is set beside the bench's figures).
# Per corner, in parallel on all cores: the t_DQ sweep (flow/char_sweep.tcl, one child process per
# corner), the power benches (flow/char_power.tcl), the input-load benches (flow/char_cap.tcl); then
# the pattern bench at each direction's t_DQ minimum.  Writes <dir>/char_<corner>.txt ("RESULT k v")
# and <dir>/tdq_<corner>.txt; prints progress (points done / total, elapsed) and a summary.
set here [file dirname [file normalize [info script]]]
source [file join $here char_sweep.tcl]
source [file join $here char_power.tcl]
source [file join $here char_cap.tcl]
source [file join $here char_kit.tcl]

proc fail {msg} { puts stderr "ERROR: char_cell: $msg"; exit 1 }
array set opt {-corners {tt ss} -j 0 -quick 0 -lab "" -edge "" -latency 1}
foreach {k v} $argv {
    if {$k ni {-netlist -cell -out -corners -j -quick -lab -edge -latency}} { fail "unknown option $k" }
    set opt($k) $v
}
foreach k {-netlist -cell -out} { if {![info exists opt($k)]} { fail "missing $k" } }
if {$opt(-j) <= 0} { set opt(-j) [sweep::nproc] }
set out [file normalize $opt(-out)]
set T0 [clock milliseconds]
proc elapsed {} { format %.1f [expr {([clock milliseconds] - $::T0)/1000.0}] }

# ---- contexts (FO4 slew per corner)
if {[catch {
    foreach c $opt(-corners) { set ctx($c) [char::context $opt(-netlist) $opt(-cell) $c $out $opt(-lab) [dict create edge $opt(-edge) latency $opt(-latency)]] }
} msg]} { fail $msg }

# ---- sweeps: one child per corner, progress relayed
set kids 0
proc kid_read {ch c} {
    global kids kidout
    while {[gets $ch line] >= 0} {
        append kidout($c) "$line\n"
        if {[regexp {sweep: (\d+)/(\d+) points} $line -> d t]} {
            puts "  \[$c\] sweep round: $d/$t points, [elapsed] s"
        }
    }
    if {[eof $ch]} {
        fconfigure $ch -blocking 1
        set ::kidrc($c) [catch {close $ch}]
        incr kids -1
    }
}
foreach c $opt(-corners) {
    set cmd [list [info nameofexecutable] [file join $here char_sweep.tcl] -netlist $opt(-netlist) -cell $opt(-cell) \
                 -corner $c -out $out -quick $opt(-quick) -j $opt(-j) -lab [dict get $ctx($c) lab] -edge [dict get $ctx($c) edge] -latency $opt(-latency)]
    set ch [open "|$cmd 2>@1" r]
    fconfigure $ch -blocking 0 -buffering line
    set kidout($c) ""
    fileevent $ch readable [list kid_read $ch $c]
    incr kids
}

# ---- power and input load of every corner (while the sweeps run)
set jobs {}
foreach c $opt(-corners) { lappend jobs {*}[power::decks $ctx($c)] {*}[cap::decks $ctx($c)] }
puts "  power and input-load benches: [expr {[llength $jobs]/2}] decks, [elapsed] s"
if {[catch {set pc [char::run_jobs $jobs $opt(-j) $out]} msg]} { fail $msg }
puts "  power and input-load benches done, [elapsed] s"
while {$kids > 0} { vwait kids }
puts "  sweeps done, [elapsed] s"

# ---- figures of the sweeps, then the pattern benches
set jobs {}
foreach c $opt(-corners) {
    if {$kidrc($c)} { fail "sweep at $c failed: [lindex [lsearch -all -inline [split $kidout($c) \n] ERROR*] 0]" }
    set F($c) [dict create]
    foreach line [split $kidout($c) \n] {
        if {[regexp {^RESULT (\S+) (.*)$} $line -> k v]} { dict set F($c) $k $v }
    }
    if {$opt(-latency) == 1} { lappend jobs {*}[spread::deck $ctx($c) [dict get $F($c) opt_off_r_ps] [dict get $F($c) opt_off_f_ps]] }
}
if {[catch {set sp [char::run_jobs $jobs $opt(-j) $out]} msg]} { fail $msg }

foreach c $opt(-corners) {
    if {[catch {
        set R $F($c)
        set R [dict merge $R [power::parse $ctx($c) $pc] [cap::parse $ctx($c) $pc]]
        set s [expr {$opt(-latency) == 1 ? [spread::parse $ctx($c) $sp] : {spread_ps - spread_r_ps - spread_f_ps -}}]
        dict set R spread_ps [dict get $s spread_ps]
        dict set R spread_r_ps [dict get $s spread_r_ps]
        dict set R spread_f_ps [dict get $s spread_f_ps]
        dict set R latency $opt(-latency)
        # EDP = energy per cycle (fixed 25 % pattern, 257 MHz) x minimum D-Q delay, in 1e-24 J s
        dict set R edp_257_e24Js [expr {[dict get $R energy_fixed_257_fJ] * [dict get $R dq_min_ps] / 1000.0}]
        dict set R load_fF [expr {[char::tget [dict get $ctx($c) load] load_count] * [dict get $R cap_inv1_fF]}]
        if {[dict get $ctx($c) kitcell] && ![catch {kitlib::libfile $c}]} {
            set lib_load [expr {[char::tget [dict get $ctx($c) load] load_count] * [kitlib::inv1_cap_fF $c]}]
            dict set R lib_load_fF $lib_load
            set clk_slew [dict get $R slew_clk_pin_ps]
            set d_slew [expr {([dict get $R slew_d_r_pin_ps] + [dict get $R slew_d_f_pin_ps])/2.0}]
            set R [dict merge $R [kitlib::compare $c $opt(-cell) $R $clk_slew $d_slew $lib_load]]
        }
        dict set R corner $c
        dict set R cell $opt(-cell)
        dict set R netlist $opt(-netlist)
        set f [open [file join $out char_$c.txt] w]
        dict for {k v} $R { puts $f "RESULT $k [sweep::fmtv $v]" }
        close $f
        set Fin($c) $R
    } msg]} { fail "$c: $msg" }
}
puts "== $opt(-cell) ([file tail $opt(-netlist)]), [elapsed] s"
puts [format "%-26s %s" figure [join $opt(-corners) "          "]]
foreach k {clk_q_ps setup_ps dq_min_ps setup10_ps hold_ps fail_ps sampling_window_ps absorbed_skew_ps eq_delay_ps
           min_padding_ps clkq_mismatch_ps spread_ps power_fixed_257_uW power_fixed_100_uW cap_d_fF cap_clk_fF
           cap_d_inv cap_clk_inv points} {
    set row [format "%-26s" $k]
    foreach c $opt(-corners) { append row [format " %-16s" [sweep::fmtv [dict get $Fin($c) $k]]] }
    puts $row
}
puts "RESULT char_wall_s [elapsed]"
exit 0
