# Damaged copy of ox_dfftg_1: the D and CLK pin labels swapped at the layout.
# Expected: the post-extraction function check fails.
set drive 1
rename ox::pin ox::pin_ref
proc ox::pin {name args} {
    set swap {D CLK CLK D}
    if {[dict exists $swap $name]} { set name [dict get $swap $name] }
    ox::pin_ref $name {*}$args
}
source [file join [file dirname [info script]] ../../../labs/1_dfftg/dfftg_layout.tcl]
