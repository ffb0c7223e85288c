# ox_sync2r_2: lab-6 reference layout, 2 resettable flops ox_dfrtg_2 (the geometry is in sync_layout.tcl).
set stages 2
set drive 2
set flop ox_dfrtg
set name ox_sync2r_2
source [file join [file dirname [info script]] sync_layout.tcl]
