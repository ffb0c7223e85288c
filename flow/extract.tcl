# flow/extract.tcl -- Magic batch job: extract a cell's layout to SPICE.
# env: OX_CELL, OX_DIR (folder holding <cell>.mag; outputs go to OX_DIR/ext/), OX_MODE:
#   lvs -> <cell>_lvs.spice (devices and connectivity, for netgen)
#   c   -> <cell>_c.spice   (with parasitic capacitance)
#   rc  -> <cell>_rc.spice  (with parasitic resistance and capacitance)
# Each mode runs in its own magic process: extraction settings leak between modes (TOOLCHAIN.md).
foreach v {OX_CELL OX_DIR OX_MODE} {
    if {![info exists ::env($v)]} { puts stderr "ERROR: extract: $v not set"; quit -noprompt; exit 1 }
}
set cell $::env(OX_CELL); set mode $::env(OX_MODE)
set ext [file normalize $::env(OX_DIR)/ext_$mode]
file mkdir $ext
if {![file readable $::env(OX_DIR)/$cell.mag]} {
    puts stderr "ERROR: extract: no layout $::env(OX_DIR)/$cell.mag"; quit -noprompt; exit 1
}
cd $::env(OX_DIR)
load $cell -silent
select top cell
extract path $ext
switch -- $mode {
    lvs {
        extract style ngspice(lvs)
        extract all
        ext2spice lvs
        ext2spice -p $ext -o ${cell}_lvs.spice
    }
    c {
        extract style ngspice()
        extract all
        ext2spice cthresh 0
        ext2spice subcircuit top on
        ext2spice -p $ext -o ${cell}_c.spice
    }
    rc {
        extract style ngspice()
        extract do resistance
        extract all
        extresist tolerance 10
        extresist all
        ext2spice cthresh 0
        ext2spice subcircuit top on
        ext2spice extresist on
        ext2spice -p $ext -o ${cell}_rc.spice
    }
    default { puts stderr "ERROR: extract: unknown mode $mode"; quit -noprompt; exit 1 }
}
puts "RESULT extract_$mode [file normalize ${cell}_$mode.spice]"
quit -noprompt
