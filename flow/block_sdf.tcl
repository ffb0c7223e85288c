# flow/block_sdf.tcl -- OpenROAD job: the routed block's SDF at tt (OpenSTA write_sdf from the final
# odb + SPEF + SDC, Liberty of the kit and ours), made readable by Icarus' SDF reader (vvp sdf_parse.y).
# usage: openroad -no_init -exit flow/block_sdf.tcl
#   env: OX_ODB, OX_SDC, OX_SPEF, OX_LIBS (Liberty files), OX_OUT (the SDF for Icarus)
# OpenSTA's raw output is kept next to it as <OX_OUT>.sta.  What Icarus 13 cannot read there, and what
# this script changes (no delay value is changed, added or dropped):
#  - COND expressions with the single-character operators '&' and '|' (OpenSTA copies the Liberty
#    'when' strings): Icarus' lexer knows only '&&' and '||' and rejects the whole COND entry, and
#    after "too many errors" the rest of the file.  On 1-bit terms '&'/'|' and '&&'/'||' are the
#    same function, so they are rewritten.  (Icarus then reads COND IOPATHs and ignores them with a
#    warning; the unconditional IOPATH that OpenSTA writes for the same arc is what it annotates.)
#  - header triples with an empty typ slot, (VOLTAGE 1.200::1.200), (TEMPERATURE 25.000::25.000):
#    Icarus with -Ttyp says "Chosen value not defined"; the typ slot is filled with the (equal)
#    min value.  Delay triples have their typ slot already (write_sdf -include_typ).
foreach k {OX_ODB OX_SDC OX_SPEF OX_LIBS OX_OUT} {
    if {![info exists ::env($k)]} { puts "ERROR: block_sdf: env $k missing"; exit 1 }
}
foreach l $::env(OX_LIBS) { read_liberty $l }
read_db $::env(OX_ODB)
read_sdc $::env(OX_SDC)
read_spef $::env(OX_SPEF)
set raw $::env(OX_OUT).sta
write_sdf -include_typ -digits 4 $raw

set fh [open $raw]; set txt [read $fh]; close $fh
# and a check that every COND IOPATH has an unconditional IOPATH of the same arc in its cell (what
# Icarus then annotates): arcs without one are counted in cond_only (must be 0)
set out {}; set nand 0; set nhdr 0; set prev ""; set nco 0
proc cell_done {} {
    global carc uarc nco
    foreach a [array names carc] { if {![info exists uarc($a)]} { incr nco } }
    array unset carc; array unset uarc
}
foreach l [split $txt \n] {
    if {[regexp {^\s*\(CELL\s*$} $l]} { cell_done }
    if {[regexp {^\s*\(IOPATH (\S+) (\S+)} $l -> a b]} {
        if {[regexp {^\s*\(COND } $prev]} { set carc($a,$b) 1 } else { set uarc($a,$b) 1 }
    }
    set prev $l
    if {[regexp {^\s*\(COND } $l]} {
        set l0 $l
        set l [string map {& && | ||} [string map {&& & || |} $l0]]
        if {$l ne $l0} { incr nand }
    } elseif {[regexp {^(\s*\((VOLTAGE|TEMPERATURE) )([-0-9.]+)::([-0-9.]+)\)\s*$} $l -> pre - a b]} {
        set l "$pre$a:$a:$b)"; incr nhdr
    }
    lappend out $l
}
cell_done
set fh [open $::env(OX_OUT) w]; puts -nonewline $fh [join $out \n]; close $fh
puts "RESULT sdf cells [regexp -all {\(CELL\s} $txt] iopath [regexp -all {\(IOPATH } $txt] cond [regexp -all {\(COND } $txt] interconnect [regexp -all {\(INTERCONNECT } $txt] cond_lines_rewritten $nand header_triples_filled $nhdr cond_only $nco"

# STA's arrival at the data outputs after the launching clk_b edge (min and max over rise and fall):
# the testbench measures the same delay in the annotated simulation (it is how the sign-off sees
# that the SDF took effect).  The launching edge is the last multiple of half the clk_b period.
set half [expr {[get_property [get_clocks clk_b] period] / 2.0}]
foreach d {min max} {
    set v {}
    foreach pe [find_timing_paths -to [get_ports dout*] -path_delay $d -group_path_count 100 -endpoint_path_count 2] {
        set a [get_property [lindex [get_property $pe points] end] arrival]
        lappend v [expr {$a - floor($a / $half) * $half}]
    }
    set dq($d) [tcl::mathfunc::$d {*}$v]
}
puts [format "RESULT sdf_sta_dout min %.4f max %.4f" $dq(min) $dq(max)]
