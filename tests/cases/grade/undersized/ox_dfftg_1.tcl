# Graded case: a clean but undersized ox_dfftg_1 -- the lab geometry (same procs, same columns)
# with every transistor but the output inverter at 0.30 um, the narrowest active that takes a
# contact (WP 0.64 -> 0.30, WN 0.42 -> 0.30; output 1.12/0.74 kept, so Q's edge still settles
# inside the sweep's window).  Graded against the schematic variant ../undersized_sch/ox_dfftg_1.sch
# (the same widths), it is DRC and LVS clean and functions, but its clk-to-Q and D-Q delays fall
# outside the band: timing FAIL and marks lost, not a pass.
set drive 1
rename ox::columns ox::columns_ref
proc ox::columns {x0 items} {
    set shrunk {}
    foreach it $items {
        if {![string match OG* [lindex $it 1]]} {
            switch -- [lindex $it 0] {
                g - s   { set it [lreplace $it 2 3 0.30 0.30] }
                gp - gn { set it [lreplace $it 2 2 0.30] }
            }
        }
        lappend shrunk $it
    }
    ox::columns_ref $x0 $shrunk
}
source [file join [file dirname [info script]] ../../../../labs/1_dfftg/dfftg_layout.tcl]
