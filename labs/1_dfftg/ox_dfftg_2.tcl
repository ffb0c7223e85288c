# ox_dfftg_2: lab-1 reference layout at drive x2 (the geometry is in dfftg_layout.tcl).
set drive 2
source [file join [file dirname [info script]] dfftg_layout.tcl]
