# Damaged copy of ox_saff_1 (tests/t_saff.tcl): the Q and Q_N pins swapped (Q on the strap of the
# Q_N output, Q_N on the strap of Q).  The extracted cell is a flop with inverted outputs: the
# function bench must fail.
set swapq 1
source [file join [file dirname [info script]] .. .. .. labs 3_saff saff_layout.tcl]
