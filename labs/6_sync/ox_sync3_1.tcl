# ox_sync3_1: lab-6 reference layout, 3 flops at drive x1 (the geometry is in sync_layout.tcl).
set stages 3
set drive 1
source [file join [file dirname [info script]] sync_layout.tcl]
