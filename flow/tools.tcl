# flow/tools.tcl -- check that every tool the flow runs is present; one line per missing tool.
set missing 0
foreach t {magic netgen xschem ngspice klayout} {
    if {[auto_execok $t] eq ""} { puts stderr "ERROR: tools: '$t' not found on PATH"; incr missing }
}
if {![info exists ::env(PYTHON_EXE)] || ![file executable $::env(PYTHON_EXE)]} {
    puts stderr "ERROR: tools: PYTHON_EXE (the Python with klayout for the kit's decks) not set or not executable"; incr missing
}
set kit $::env(PDK_ROOT)/ihp-sg13g2
foreach f {libs.tech/magic/ihp-sg13g2.magicrc libs.tech/klayout/tech/drc/run_drc.py
           libs.tech/klayout/tech/lvs/run_lvs.py libs.tech/xschem/xschemrc
           libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds} {
    if {![file exists $kit/$f]} { puts stderr "ERROR: tools: kit file $kit/$f missing (PDK_ROOT=$::env(PDK_ROOT))"; incr missing }
}
exit [expr {$missing > 0}]
