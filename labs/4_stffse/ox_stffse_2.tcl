# ox_stffse_2: lab-4 reference layout at drive x2 (the geometry is in stffse_layout.tcl).
set drive 2
source [file join [file dirname [info script]] stffse_layout.tcl]
