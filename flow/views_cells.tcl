# flow/views_cells.tcl -- which cells get which library views (read by flow/views.mk, tests/t_views.tcl).
# usage: tclsh flow/views_cells.tcl lef|lib|pending|latency|edge|lab|probe|subcell <cell>
#   lef, lib: every cell of the labs (labs/*/ox_*.sch): each gets a LEF, and a Liberty and Verilog
#             model (the synchronisers as a chain of flip-flops, dont_use for synthesis) -- except
#             that lib leaves out a lab's lab(views_pending) cells: signed off, graded, LEF made,
#             but not yet characterised (their Liberty runs did not fit a session)
#   pending:  those cells
#   latency <cell>: its D-to-Q latency in clock edges (lab.tcl's lab(latency), default 1)
#   edge <cell>: its active clock edge, rise or fall (lab.tcl's lab(edge), default rise)
#   lab <cell>: its lab config file
#   probe <cell>: the internal net benches time as its first stage's output (lab(probe)), or nothing
#   subcell <cell>: the cell it is built from (lab(subcells)), or nothing
set here [file dirname [file normalize [info script]]]
source [file join $here util.tcl]
set root [file dirname $here]
set what [lindex $argv 0]
proc usage {} { puts stderr "ERROR: views_cells: usage: tclsh flow/views_cells.tcl lef|lib|latency|edge|lab|probe|subcell <cell>"; exit 1 }
set cells {}
foreach sch [lsort [glob -nocomplain [file join $root labs * ox_*.sch]]] {
    dict set cells [file rootname [file tail $sch]] [file join [file dirname $sch] lab.tcl]
}
switch -- $what {
    lef { puts [join [dict keys $cells] { }] }
    lib - pending {
        set pend {}
        foreach lab [lsort -unique [dict values $cells]] {
            set cfg [ox_lab_config $lab]
            if {[dict exists $cfg views_pending]} { lappend pend {*}[dict get $cfg views_pending] }
        }
        if {$what eq "pending"} { puts [join $pend { }]; exit 0 }
        puts [join [lmap c [dict keys $cells] {expr {$c in $pend ? [continue] : $c}}] { }]
    }
    latency - edge - lab - probe - subcell {
        set c [lindex $argv 1]
        if {![dict exists $cells $c]} { puts stderr "ERROR: views_cells: no cell $c"; exit 1 }
        set lab [dict get $cells $c]
        if {$what eq "lab"} { puts [file join labs [file tail [file dirname $lab]] lab.tcl]; exit 0 }
        set cfg [ox_lab_config $lab]
        switch -- $what {
            latency - edge {
                set dflt [dict create latency 1 edge rise]
                puts [expr {[dict exists $cfg $what $c] ? [dict get $cfg $what $c] : [dict get $dflt $what]}]
            }
            probe   { puts [expr {[dict exists $cfg probe] && [dict exists [dict get $cfg probe] $c] ? [dict get $cfg probe $c] : ""}] }
            subcell { puts [expr {[dict exists $cfg subcells] && [dict exists [dict get $cfg subcells] $c] ? [dict get $cfg subcells $c] : ""}] }
        }
    }
    default usage
}
