# ox_stffse_1: lab-4 reference layout at drive x1 (the geometry is in stffse_layout.tcl).
set drive 1
source [file join [file dirname [info script]] stffse_layout.tcl]
