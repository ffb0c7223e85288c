# Bad input: a layout script with a Tcl syntax error (unbalanced brace).
set drive 1
ox::begin ox_dfftg_1
if {1 {
