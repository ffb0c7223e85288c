# ox_sync3_2: lab-6 reference layout, 3 flops at drive x2 (the geometry is in sync_layout.tcl).
set stages 3
set drive 2
source [file join [file dirname [info script]] sync_layout.tcl]
