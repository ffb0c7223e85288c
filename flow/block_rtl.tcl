# flow/block_rtl.tcl -- write the OpenROAD block's RTL, SDC and cell list from block/block.tcl and
# the library views that are present (so a flop lands in the block as soon as its Liberty and LEF do).
# usage: tclsh flow/block_rtl.tcl -data block/block.tcl -lib <tt.lib> -lef <lib.lef> -out <dir>
# Writes into <dir>:
#   <name>.v    the block: a gray-coded counter in clk_a (inferred registers), one ox_sync* per
#               bit (the sync cells taken in turn) into clk_b, gray->binary, then one pipeline stage
#               per library flop (W instances of the cell each, +1 between stages, on the cell's
#               clock edge from lab(edge)); dout = last stage; qn_ok = AND of Q^Q_N of every cell
#               with a Q_N pin (so every pin of every flop is observable)
#   <name>.sdc  two clocks, asynchronous to each other, I/O delays
#   <name>.vh   localparams for the testbench (W, NSTAGES, NQN, TA, TB), sync_l<n> wires, OX_XPORTS
#   <name>_x.vh the testbench's checkers of the sync_l<n> buses
#   vars.mk     DESIGN_NAME, areas, ABC period, DONT_USE_CELLS (the kit's flops), OX_CELLS
#   cells.txt   "stage <cell> <edge>" / "sync <cell>" lines, and "gds <cell>" in build order
#               (subcells of lab(subcells) first)
set here [file dirname [file normalize [info script]]]
source [file join $here util.tcl]
source [file join $here liberty.tcl]
proc err {msg} { puts stderr "ERROR: block_rtl: $msg"; exit 1 }
foreach {k v} $argv { set opt($k) $v }
foreach k {-data -lib -lef -out} { if {![info exists opt($k)]} { err "missing $k" } }
if {[catch {ox_lab_config $opt(-data)} d]} { err $d }
# block.tcl sets block(...): read it like a lab config
set i [interp create]; $i eval [list source $opt(-data)]; array set B [$i eval {array get block}]; interp delete $i

# cells present in the Liberty (with their pins) and in the LEF
if {[catch {lib_parse $opt(-lib)} lib]} { err "$opt(-lib): $lib" }
set libcells {}
foreach c [lib_kids $lib cell] {
    dict set libcells [dict get $c name] [lmap p [lib_kids $c pin] {dict get $p name}]
}
set fh [open $opt(-lef)]; set lef [read $fh]; close $fh
set lefcells [lmap {- m} [regexp -all -inline -line {^MACRO (\S+)$} $lef] {set m}]

# every cell of the labs: latency 1 -> a pipeline stage, 2 or more -> a synchroniser (the gray bits
# take the synchronisers in turn: bits may differ in latency by a cycle or so, harmless while the
# count steps more slowly than that, as in block/tb_ox_block.v)
set stages {}; set syncs {}; set sgroups {}; set rsyncs {}; set rcells {}; set sub {}; set missing {}
foreach cfg [lsort [glob -nocomplain [file join [file dirname $here] labs * lab.tcl]]] {
    set L [ox_lab_config $cfg]
    if {[dict exists $L subcells]} { foreach {c s} [dict get $L subcells] { dict set sub $c $s } }
    # every cell drawn in the lab (its schematics: the graded cells and their own subcells, e.g.
    # lab 6's resettable flop ox_dfrtg_*), as flow/views_cells.tcl lists the library
    set drawn [lmap f [lsort [glob -nocomplain [file join [file dirname $cfg] ox_*.sch]]] {file rootname [file tail $f]}]
    foreach c [lsort -unique [concat [dict get $L cells] $drawn]] {
        if {![dict exists $libcells $c] || $c ni $lefcells} { lappend missing $c; continue }
        set lat [expr {[dict exists $L latency $c] ? [dict get $L latency $c] : 1}]
        set edge [expr {[dict exists $L edge $c] ? [dict get $L edge $c] : "rise"}]
        set pins [dict get $libcells $c]
        foreach p $pins { if {$p ni {D CLK Q Q_N RESET_B}} { err "$c: pin $p is not one the block knows how to drive" } }
        set rb [expr {"RESET_B" in $pins}]
        if {$rb} { lappend rcells $c }
        # a reset synchroniser: no D, RESET_B in, Q the synchronised reset
        if {$lat >= 2 && "D" ni $pins && $rb} {
            foreach p {CLK Q} { if {$p ni $pins} { err "$c has no pin $p in $opt(-lib)" } }
            if {$edge ne "rise"} { err "$c: a falling-edge reset synchroniser" }
            lappend rsyncs $c
            continue
        }
        foreach p {D CLK Q} { if {$p ni $pins} { err "$c has no pin $p in $opt(-lib)" } }
        if {$lat == 1} {
            lappend stages [list $c $edge [expr {"Q_N" in $pins}]]
        } elseif {$lat >= 2} {
            if {$edge ne "rise"} { err "$c: a falling-edge synchroniser" }
            if {"Q_N" in $pins} { err "$c: a synchroniser with Q_N" }
            lappend syncs $c
            dict lappend sgroups $lat $c
        } else { err "$c: latency $lat" }
    }
}
if {![llength $syncs]} { err "no synchroniser cell in the library views" }
if {![llength $stages]} { err "no flip-flop cell in the library views" }
if {[llength $rcells] && ![llength $rsyncs]} { err "cells with RESET_B ($rcells) but no reset synchroniser in the library views" }
# RESET_B of every resettable cell in clk_b: rst_b_n, the AND of the reset synchronisers' outputs
# (all released on the same clk_b edge; the AND keeps every one of them observable)
proc rbconn {c} { expr {$c in $::rcells ? ", .RESET_B(rst_b_n)" : ""} }
# rising-edge stages first, then falling-edge ones (one rise->fall half-cycle path, dout on a falling edge)
set stages [concat [lsearch -all -inline -index 1 $stages rise] [lsearch -all -inline -index 1 $stages fall]]

set W $B(width); set N [llength $stages]; set top $B(name)
# a gray bus crosses through synchronisers of one latency only (bits of different latency would
# recombine codes of different cycles): the shortest-latency cells carry the pipeline's bus; each
# further latency gets its own bus of the same gray bits, out on port sync_l<latency>
set lats [lsort -integer [dict keys $sgroups]]
set extra [lrange $lats 1 end]
set xports [lmap l $extra {set l sync_l$l}]
set v {}
lappend v "// $top -- generated by flow/block_rtl.tcl from block/block.tcl and the library views; do not edit."
lappend v "// clk_a: a $W-bit counter (inc_a) and its gray code, registered; each gray bit crosses into clk_b"
lappend v "// through a synchroniser cell of the shortest latency (other latencies: own buses, ports sync_l<n>); clk_b: gray->binary, then $N pipeline stages, one per library flop,"
lappend v "// +1 between stages: dout = count_b + $N (mod 2^$W). qn_ok = AND of Q^Q_N over every cell with Q_N."
if {[llength $missing]} { lappend v "// lab cells without a Liberty or LEF view (left out): $missing" }
lappend v "module $top ([join [concat {clk_a clk_b rst_a arst_n inc_a dout qn_ok} $xports] {, }]);"
lappend v "  input clk_a, clk_b, rst_a, arst_n, inc_a;"
foreach x $xports { lappend v "  output \[[expr {$W-1}]:0\] $x;" }
lappend v "  output \[[expr {$W-1}]:0\] dout;"
lappend v "  output qn_ok;"
lappend v "  // domain A (inferred registers: synthesis maps them to our flops, the kit's are dont_use)"
lappend v "  reg \[[expr {$W-1}]:0\] bin_a, gray_a;"
lappend v "  always @(posedge clk_a) begin"
lappend v "    if (rst_a) begin bin_a <= 0; gray_a <= 0; end"
lappend v "    else begin if (inc_a) bin_a <= bin_a + 1'b1; gray_a <= bin_a ^ (bin_a >> 1); end"
lappend v "  end"
if {[llength $rsyncs]} {
    lappend v "  // clk_b's reset: arst_n asserted asynchronously, released on clk_b through the reset synchronisers"
    lappend v "  wire rst_b_n;"
    set k 0; set rq {}
    foreach c $rsyncs {
        lappend v "  wire rsq_$k;"
        lappend v "  $c u_rsync_$k (.CLK(clk_b), .RESET_B(arst_n), .Q(rsq_$k));"
        lappend rq rsq_$k; incr k
    }
    lappend v "  assign rst_b_n = [join $rq { & }];"
} else {
    lappend v "  // (no reset synchroniser in the library views: arst_n is unused)"
}
lappend v "  // the crossing: one synchroniser per gray bit"
lappend v "  wire \[[expr {$W-1}]:0\] gray_b, bin_b;"
set g0 [dict get $sgroups [lindex $lats 0]]
for {set b 0} {$b < $W} {incr b} {
    set c [lindex $g0 [expr {$b % [llength $g0]}]]
    lappend v "  $c u_sync_$b (.CLK(clk_b), .D(gray_a\[$b\]), .Q(gray_b\[$b\])[rbconn $c]);"
}
foreach l $extra {
    set gl [dict get $sgroups $l]
    lappend v "  // the same gray bits through the latency-$l synchronisers (observable on sync_l$l)"
    for {set b 0} {$b < $W} {incr b} {
        set c [lindex $gl [expr {$b % [llength $gl]}]]
        lappend v "  $c u_sync_l${l}_$b (.CLK(clk_b), .D(gray_a\[$b\]), .Q(sync_l$l\[$b\])[rbconn $c]);"
    }
}
lappend v "  assign bin_b\[[expr {$W-1}]\] = gray_b\[[expr {$W-1}]\];"
lappend v "  genvar g;"
lappend v "  generate for (g = [expr {$W-2}]; g >= 0; g = g - 1) begin : g2b"
lappend v "    assign bin_b\[g\] = bin_b\[g+1\] ^ gray_b\[g\];"
lappend v "  end endgenerate"
lappend v "  // domain B: the pipeline"
set prev bin_b; set qn {}
set k 0
foreach s $stages {
    lassign $s c edge hasqn
    incr k
    lappend v "  // stage $k: $c ([expr {$edge eq "fall" ? "falling" : "rising"}] edge)"
    lappend v "  wire \[[expr {$W-1}]:0\] d$k, q$k;"
    lappend v "  assign d$k = $prev + 1'b1;"
    if {$hasqn} { lappend v "  wire \[[expr {$W-1}]:0\] qn$k;"; lappend qn "(q$k ^ qn$k)" }
    for {set b 0} {$b < $W} {incr b} {
        set qnp [expr {$hasqn ? ", .Q_N(qn$k\[$b\])" : ""}]
        lappend v "  $c u_s${k}_$b (.CLK(clk_b), .D(d$k\[$b\]), .Q(q$k\[$b\])$qnp[rbconn $c]);"
    }
    set prev q$k
}
lappend v "  assign dout = $prev;"
lappend v "  assign qn_ok = [expr {[llength $qn] ? "&{[join $qn {, }]}" : "1'b1"}];"
lappend v "endmodule"

file mkdir $opt(-out)
proc wr {f lines} { set fh [open $f w]; puts $fh [join $lines \n]; close $fh }
wr [file join $opt(-out) $top.v] $v
# testbench (block/tb_ox_block.v): <top>.vh before the DUT (parameters, the sync_l<n> wires and
# their port connections, macro OX_XPORTS), <top>_x.vh after the tb's own declarations (one checker
# per sync_l<n> bus: decoded, it only holds or steps +1, never X; task xcheck_end: K steps, ends at K)
set h [list "// generated by flow/block_rtl.tcl" "localparam W = $W;" "localparam NSTAGES = $N;" "localparam NQN = [llength $qn];" "localparam real TA = $B(clk_a), TB = $B(clk_b);"]
foreach x $xports { lappend h "wire \[[expr {$W-1}]:0\] $x;" }
lappend h "`define OX_XPORTS [join [lmap x $xports {set x ", .$x\($x\)"}] {}]"
wr [file join $opt(-out) $top.vh] $h
set h [list "// generated by flow/block_rtl.tcl: checkers of the longer-latency gray buses ([expr {[llength $xports] ? $xports : "none"}])"]
set e {}
foreach x $xports {
    lappend h "reg \[W-1:0\] ${x}_prev; integer ${x}_steps = 0;" \
        "always @(posedge checking) ${x}_prev = g2b($x);" \
        "always @(negedge clk_b) begin" \
        "  #(TB/2 - 0.3);" \
        "  if (checking) begin" \
        "    if (^$x === 1'bx) begin errors = errors + 1; if (errors < 5) \$display(\"FAIL t=%0t $x=%b\", \$time, $x); end" \
        "    else if (g2b($x) == ${x}_prev + 1'b1) begin ${x}_steps = ${x}_steps + 1; ${x}_prev = g2b($x); end" \
        "    else if (g2b($x) != ${x}_prev) begin errors = errors + 1; if (errors < 5) \$display(\"FAIL t=%0t $x %0d after %0d\", \$time, g2b($x), ${x}_prev); ${x}_prev = g2b($x); end" \
        "  end" \
        "end"
    lappend e "    if (${x}_steps != K || g2b($x) !== K % (1 << W)) begin errors = errors + 1; \$display(\"FAIL $x: %0d +1 steps, ends at %0d (want %0d, %0d)\", ${x}_steps, g2b($x), K, K % (1 << W)); end"
    lappend e "    else \$display(\"$x: %0d +1 steps, ends at %0d\", ${x}_steps, g2b($x));"
}
lappend h "task xcheck_end;" "  begin" {*}$e "  end" "endtask"
wr [file join $opt(-out) ${top}_x.vh] $h

# SDC: ORFS's platform wants a literal period for ABC (block.mk also sets ABC_CLOCK_PERIOD_IN_PS)
set s {}
lappend s "# generated by flow/block_rtl.tcl from block/block.tcl"
lappend s "current_design $top"
lappend s "create_clock -name clk_a -period $B(clk_a) \[get_ports clk_a\]"
lappend s "create_clock -name clk_b -period $B(clk_b) \[get_ports clk_b\]"
lappend s "# the only path between the domains ends at a synchroniser D pin: asynchronous"
lappend s "set_clock_groups -asynchronous -group {clk_a} -group {clk_b}"
lappend s "set_input_delay [expr {$B(clk_a)*$B(io_pct)}] -clock clk_a \[get_ports {rst_a inc_a}\]"
lappend s "# arst_n: asserted asynchronously, released through the reset synchronisers (their RESET_B only)"
lappend s "set_false_path -from \[get_ports arst_n\]"
lappend s "set_output_delay [expr {$B(clk_b)*$B(io_pct)}] -clock clk_b \[get_ports {[join [concat dout* qn_ok [lmap x $xports {set x $x*}]] { }]}\]"
wr [file join $opt(-out) $top.sdc] $s

# cells: stages, syncs, and the GDS to build, subcells first
set c {}
foreach st $stages { lappend c "stage [lindex $st 0] [lindex $st 1]" }
foreach y $syncs { lappend c "sync $y" }
foreach y $rsyncs { lappend c "rsync $y" }
set gds {}
foreach x [concat [lmap st $stages {lindex $st 0}] $syncs $rsyncs] {
    if {[dict exists $sub $x] && [dict get $sub $x] ni $gds} { lappend gds [dict get $sub $x] }
    if {$x ni $gds} { lappend gds $x }
}
foreach x $gds { lappend c "gds $x" }
# the block's ORFS settings that come from block.tcl and the cell list (included by block/config.mk)
set m {}
lappend m "# generated by flow/block_rtl.tcl from block/block.tcl"
lappend m "export DESIGN_NAME = $top"
lappend m "export DIE_AREA = $B(die)"
lappend m "export CORE_AREA = $B(core)"
lappend m "export ABC_CLOCK_PERIOD_IN_PS = [expr {round(1000*min($B(clk_a),$B(clk_b)))}]"
lappend m "export DONT_USE_CELLS += [concat {*}$B(kit_flops)]"
lappend m "OX_CELLS = [concat [lmap st $stages {lindex $st 0}] $syncs $rsyncs]"
wr [file join $opt(-out) vars.mk] $m
if {[llength $missing]} { lappend c "missing $missing" }
wr [file join $opt(-out) cells.txt] $c
puts "block_rtl: $N stages ([join [lmap st $stages {lindex $st 0}] { }]), syncs $syncs, reset syncs [expr {[llength $rsyncs] ? $rsyncs : "none"}][expr {[llength $missing] ? ", left out (no views): $missing" : ""}]"
