# flow/views_cells.tcl -- which cells get which library views (read by flow/views.mk, tests/t_views.tcl).
# usage: tclsh flow/views_cells.tcl lef|lib
#   lef: every cell of the labs (labs/*/ox_*.sch)
#   lib: the cells that get Liberty and Verilog views: those whose lab sets no D-to-Q latency
#        above one clock edge (single flip-flops). The synchronisers (latency 2) are left out:
#        flow/lib_char.tcl measures one capture edge and the 10% clk->Q pushout at it, which a
#        second stage hides; they need their own criterion and model (see the issue).
set here [file dirname [file normalize [info script]]]
source [file join $here util.tcl]
set root [file dirname $here]
set what [lindex $argv 0]
if {$what ni {lef lib}} { puts stderr "ERROR: views_cells: usage: tclsh flow/views_cells.tcl lef|lib"; exit 1 }
set out {}
foreach sch [lsort [glob -nocomplain [file join $root labs * ox_*.sch]]] {
    set cell [file rootname [file tail $sch]]
    if {$what eq "lib"} {
        set cfg [ox_lab_config [file join [file dirname $sch] lab.tcl]]
        if {[dict exists $cfg latency $cell] && [dict get $cfg latency $cell] != 1} continue
    }
    lappend out $cell
}
puts [join $out { }]
