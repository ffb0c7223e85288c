# ox_saff_1: lab-3 reference layout (the geometry is in saff_layout.tcl).
source [file join [file dirname [info script]] saff_layout.tcl]
