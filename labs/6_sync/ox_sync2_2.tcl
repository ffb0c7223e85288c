# ox_sync2_2: lab-6 reference layout at drive x2 (the geometry is in sync2_layout.tcl).
set drive 2
source [file join [file dirname [info script]] sync2_layout.tcl]
