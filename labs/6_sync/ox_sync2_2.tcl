# ox_sync2_2: lab-6 reference layout, 2 flops at drive x2 (the geometry is in sync_layout.tcl).
set stages 2
set drive 2
source [file join [file dirname [info script]] sync_layout.tcl]
