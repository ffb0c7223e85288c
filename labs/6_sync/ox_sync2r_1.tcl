# ox_sync2r_1: lab-6 reference layout, 2 resettable flops ox_dfrtg_1 (the geometry is in sync_layout.tcl).
set stages 2
set drive 1
set flop ox_dfrtg
set name ox_sync2r_1
source [file join [file dirname [info script]] sync_layout.tcl]
