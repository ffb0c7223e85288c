# ox_dfftg_1: lab-1 reference layout at drive x1 (the geometry is in dfftg_layout.tcl).
set drive 1
source [file join [file dirname [info script]] dfftg_layout.tcl]
