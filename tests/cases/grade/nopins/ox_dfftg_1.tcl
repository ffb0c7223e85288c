# Bad input: the lab-1 flop without its signal pins (ox::pin does nothing).  Expected: LVS,
# function and timing not run, the reason naming the missing pins.
set drive 1
proc ox::pin {args} {}
source [file join [file dirname [info script]] ../../../../labs/1_dfftg/dfftg_layout.tcl]
