# ox_sync2_1: lab-6 reference layout at drive x1 (the geometry is in sync2_layout.tcl).
set drive 1
source [file join [file dirname [info script]] sync2_layout.tcl]
