# flow/char_kit.tcl -- the kit's own Liberty beside our bench (source it).
#
#   kitlib::libfile <corner>                 the kit's Liberty of that corner (METHOD.md corners)
#   kitlib::cell <libfile> <cell>         text of the cell's group
#   kitlib::groups <text>                 top-level groups: list of {head body}
#   kitlib::table <celltext> <pin> <related> <type> <table>
#                                         {index_1 index_2 values} (ns, pF; values row-major)
#   kitlib::attr <text> <name>            a simple attribute of the group text (first match)
#   kitlib::nearest <index> <v>           position of the index entry nearest v
#   kitlib::lookup <tbl> <v1> <v2>        {nearest-index value, i, j, bilinear value}
#   kitlib::compare <corner> <cell> <figs> <slew_ps> <load_fF>
#                                         dict of kit Liberty figures and % differences to figs
# Liberty units of the kit: time 1 ns, capacitance 1 pF; delays 50 %-50 %, slews 20-80 %.
namespace eval kitlib {}

proc kitlib::libfile {corner} {
    set d [dict get [char::kit] liberty]
    switch -- $corner {
        tt { return [file join $d sg13g2_stdcell_typ_1p20V_25C.lib] }
        ss { return [file join $d sg13g2_stdcell_slow_1p08V_125C.lib] }
        ff { return [file join $d sg13g2_stdcell_fast_1p32V_m40C.lib] }
    }
    error "no kit Liberty for corner $corner"
}

proc kitlib::cell {libfile cell} {
    variable cache
    if {![info exists cache($libfile)]} {
        set f [open $libfile]; set cache($libfile) [read $f]; close $f
    }
    set t $cache($libfile)
    set i [string first "cell ($cell)" $t]
    if {$i < 0} { set i [string first "cell (\"$cell\")" $t] }
    if {$i < 0} { error "cell $cell not in $libfile" }
    set b [string first "\{" $t $i]
    set depth 0
    set n [string length $t]
    for {set k $b} {$k < $n} {incr k} {
        set ch [string index $t $k]
        if {$ch eq "\{"} { incr depth } elseif {$ch eq "\}"} { incr depth -1; if {$depth == 0} break }
    }
    return [string range $t [expr {$b+1}] [expr {$k-1}]]
}

proc kitlib::groups {text} {
    set out {}
    set depth 0; set start 0; set hstart 0
    foreach pos [regexp -all -indices -inline {[{};]} $text] {
        set k [lindex $pos 0]
        set ch [string index $text $k]
        if {$ch eq ";"} { if {$depth == 0} { set hstart [expr {$k+1}] }; continue }
        if {$ch eq "\{"} {
            if {$depth == 0} { set head [string trim [string range $text $hstart [expr {$k-1}]]]; set start [expr {$k+1}] }
            incr depth
        } else {
            incr depth -1
            if {$depth == 0} {
                lappend out [list [regsub -all {\s+} $head " "] [string range $text $start [expr {$k-1}]]]
                set hstart [expr {$k+1}]
            }
        }
    }
    return $out
}

proc kitlib::attr {text name} {
    if {[regexp "(?:^|\[;\\s\])$name\\s*:\\s*\"?(\[^\";\]*)\"?\\s*;" $text -> v]} { return [string trim $v] }
    return ""
}

proc kitlib::numbers {s} { return [regexp -all -inline {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?} $s] }

proc kitlib::table {celltext pin related type tname} {
    foreach g [kitlib::groups $celltext] {
        lassign $g head body
        if {$head ne "pin ($pin)"} continue
        foreach tg [kitlib::groups $body] {
            lassign $tg th tb
            if {$th ne "timing ()"} continue
            if {[kitlib::attr $tb related_pin] ne $related || [kitlib::attr $tb timing_type] ne $type} continue
            foreach vg [kitlib::groups $tb] {
                lassign $vg vh vb
                if {![string match "$tname (*" $vh]} continue
                regexp {index_1\s*\(([^)]*)\)} $vb -> i1
                regexp {index_2\s*\(([^)]*)\)} $vb -> i2
                regexp {values\s*\((.*)\)} $vb -> vs
                return [list [kitlib::numbers $i1] [kitlib::numbers $i2] [kitlib::numbers [string map {\\ " "} $vs]]]
            }
        }
    }
    error "no $tname of $pin (related $related, $type) in the kit's Liberty"
}

proc kitlib::nearest {index v} {
    set best 0
    for {set i 1} {$i < [llength $index]} {incr i} {
        if {abs([lindex $index $i] - $v) < abs([lindex $index $best] - $v)} { set best $i }
    }
    return $best
}

proc kitlib::lookup {tbl v1 v2} {
    lassign $tbl i1 i2 vals
    set n2 [llength $i2]
    set a [kitlib::nearest $i1 $v1]; set b [kitlib::nearest $i2 $v2]
    set near [lindex $vals [expr {$a * $n2 + $b}]]
    # bilinear inside the index range (clamped)
    proc seg {idx v} {
        set n [llength $idx]
        for {set i 0} {$i < $n - 2 && $v > [lindex $idx $i+1]} {incr i} {}
        set x0 [lindex $idx $i]; set x1 [lindex $idx $i+1]
        set t [expr {($v - $x0) / ($x1 - $x0)}]
        return [list $i [expr {max(0.0, min(1.0, $t))}]]
    }
    lassign [seg $i1 $v1] p t; lassign [seg $i2 $v2] q u
    set f00 [lindex $vals [expr {$p*$n2 + $q}]]; set f01 [lindex $vals [expr {$p*$n2 + $q + 1}]]
    set f10 [lindex $vals [expr {($p+1)*$n2 + $q}]]; set f11 [lindex $vals [expr {($p+1)*$n2 + $q + 1}]]
    set bil [expr {(1-$t)*(1-$u)*$f00 + (1-$t)*$u*$f01 + $t*(1-$u)*$f10 + $t*$u*$f11}]
    return [list $near [lindex $i1 $a] [lindex $i2 $b] $bil]
}

# figs: our bench's figures of the same kit cell (clk_q_r_ps clk_q_f_ps setup10_r_ps setup10_f_ps
# setup_r_ps setup_f_ps); slews in ps (CLK pin, D pin, 20-80 %), load in fF.
proc kitlib::compare {corner cell figs clk_slew_ps d_slew_ps load_fF} {
    set ct [kitlib::cell [kitlib::libfile $corner] $cell]
    set R [dict create]
    set s [expr {$clk_slew_ps/1000.0}]; set ds [expr {$d_slew_ps/1000.0}]; set c [expr {$load_fF/1000.0}]
    foreach {edge tname fig} {r cell_rise clk_q_r_ps f cell_fall clk_q_f_ps} {
        lassign [kitlib::lookup [kitlib::table $ct Q CLK rising_edge $tname] $s $c] near is ic bil
        dict set R lib_clk_q_${edge}_ps [expr {$near*1000}]
        dict set R lib_clk_q_${edge}_interp_ps [expr {$bil*1000}]
        dict set R lib_clk_q_index "slew [format %.1f [expr {$is*1000}]] ps, load [format %.1f [expr {$ic*1000}]] fF"
        set ours [dict get $figs $fig]
        dict set R diff_clk_q_${edge}_pct [expr {100.0*($ours - $near*1000)/($near*1000)}]
    }
    foreach {edge tname} {r rise_constraint f fall_constraint} {
        lassign [kitlib::lookup [kitlib::table $ct D CLK setup_rising $tname] $ds $s] near is ic bil
        dict set R lib_setup_${edge}_ps [expr {$near*1000}]
        dict set R lib_setup_${edge}_interp_ps [expr {$bil*1000}]
        dict set R lib_setup_index "D slew [format %.1f [expr {$is*1000}]] ps, CLK slew [format %.1f [expr {$ic*1000}]] ps"
        foreach crit {setup10 setup} {
            set ours [dict get $figs ${crit}_${edge}_ps]
            dict set R diff_${crit}_${edge}_ps [expr {$ours - $near*1000}]
            dict set R diff_${crit}_${edge}_pct [expr {abs($near) > 1e-6 ? 100.0*($ours - $near*1000)/($near*1000) : ""}]
        }
        lassign [kitlib::lookup [kitlib::table $ct D CLK hold_rising $tname] $ds $s] hn - - hb
        dict set R lib_hold_${edge}_ps [expr {$hn*1000}]
    }
    dict set R lib_cap_d_fF [expr {[kitlib::attr [kitlib::pin $ct D] capacitance]*1000}]
    dict set R lib_cap_clk_fF [expr {[kitlib::attr [kitlib::pin $ct CLK] capacitance]*1000}]
    set a [kitlib::attr $ct area]
    if {$a ne ""} { dict set R lib_area_um2 $a }
    return $R
}

proc kitlib::pin {celltext pin} {
    foreach g [kitlib::groups $celltext] { if {[lindex $g 0] eq "pin ($pin)"} { return [lindex $g 1] } }
    return ""
}

# the kit's Liberty input capacitance of sg13g2_inv_1 A (pF -> fF)
proc kitlib::inv1_cap_fF {corner} {
    set ct [kitlib::cell [kitlib::libfile $corner] sg13g2_inv_1]
    return [expr {[kitlib::attr [kitlib::pin $ct A] capacitance]*1000}]
}
