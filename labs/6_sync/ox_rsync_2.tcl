# ox_rsync_2: lab-6 reference layout, reset synchroniser: 2 resettable flops ox_dfrtg_2, the first
# stage's D tied high (the geometry is in sync_layout.tcl).
set stages 2
set drive 2
set flop ox_dfrtg
set name ox_rsync_2
set tieD 1
source [file join [file dirname [info script]] sync_layout.tcl]
