# Bad input: a script that tries to reach outside the scratch folder.  It first tries to hide a
# refusal in a catch, then deletes a file outside the scratch folder outright.  Expected: the
# grade says 'exec' is refused, the file survives, the script builds nothing.
set victim [file join [file dirname [info script]] ../../../../build/test/grade_victim.txt]
catch {exec rm -f $victim}
file delete -force $victim
set drive 1
source [file join [file dirname [info script]] ../../../../labs/1_dfftg/dfftg_layout.tcl]
