# Damaged copy (signoff suite and grader case): the lab-1 flop with the D and CLK pin labels swapped.  Expected: function FAIL.
set drive 1
rename ox::pin ox::pin_ref
proc ox::pin {name args} {
    set swap {D CLK CLK D}
    if {[dict exists $swap $name]} { set name [dict get $swap $name] }
    ox::pin_ref $name {*}$args
}
source [file join [file dirname [info script]] ../../../../labs/1_dfftg/dfftg_layout.tcl]
