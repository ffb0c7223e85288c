# flow/lib_write.tcl -- write one corner's Liberty file from the characterisation results.
#
# usage: tclsh flow/lib_write.tcl -corner <tt|ss|ff> -cells {<cell> ...} -char <dir> -lef <dir> -out <file.lib>
#            [-keep <old.lib>]
#   -keep: a cell with no characterisation result under -char keeps its cell group from <old.lib>
#   (the library written before, by this writer): `make lib CELL=<cell>` characterises one cell
#   again and leaves the others as they were. At least one cell must be characterised.
#   reads <char>/<cell>/<cell>_<corner>.char (flow/lib_char.tcl) and <lef>/<cell>/<cell>.lef (area
#   from SIZE, pins and directions). Written to a temporary file and renamed: a failed run leaves
#   no half-written library. On failure one line "ERROR: lib_write: <reason>", exit 1.
#
# Library name oxbow_sg13g2_<corner name>; units, thresholds, index templates as the kit's
# sg13g2_stdcell_*.lib (so the tables compare point by point). Thresholds: delays 50%-50%, slews
# 20%-80% with slew_derate_from_library 1, as flow/lib_char.tcl measures them.
# A cell that stops capturing on a slow clock edge (the semi-dynamic flop) gets tables up to its last
# working CLK slew (each table states its index_1 / index_2) and that slew as CLK max_transition.
# A falling-edge cell (the characterisation's edge fall) is clocked_on "!CLK" with falling_edge,
# setup_falling and hold_falling arcs; a cell with Q_N gets the pin (function IQN) and its own
# clk->Q_N tables (measured with the load on Q_N, Q at the constraint load).
# A cell with RESET_B (characterised with reset RESET_B) is written as the kit's sg13g2_dfrbp_1:
# ff groups with clear "!RESET_B" (every stage), pin RESET_B (capacitance, recovery_/removal_ rising
# or falling against CLK, min_pulse_width low, own passive power), Q timing clear (positive_unate,
# cell_fall / fall_transition) and Q_N preset (negative_unate, cell_rise / rise_transition) related
# to RESET_B, the clear's energy as Q's internal_power related to RESET_B; leakage states carry
# RESET_B. A cell without D (reset synchroniser) has next_state "1" on its first stage, no pin D and
# a clocked Q arc that only rises.
proc err {msg} { puts stderr "ERROR: lib_write: $msg"; exit 1 }

array set opt {}
foreach {k v} $argv { set opt($k) $v }
foreach k {-corner -cells -char -lef -out} { if {![info exists opt($k)]} { err "missing $k" } }
array set CNAME {tt typ_1p20V_25C ss slow_1p08V_125C ff fast_1p32V_m40C}
array set FNAME {tt tt_1p20V_25C ss ss_1p08V_125C ff ff_1p32V_m40C}
set corner $opt(-corner)
if {![info exists FNAME($corner)]} { err "unknown corner '$corner'" }
set libname oxbow_sg13g2_$FNAME($corner)

proc readfile {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc n {x} {
    set s [format %.6g $x]
    if {$s eq "-0"} { set s 0 }
    return $s
}
proc row {vals} { return "\"[join [lmap v $vals {n $v}] {, }]\"" }

# LEF: SIZE and pins (name, direction, use)
proc lef_info {file cell} {
    set t [readfile $file]
    if {![regexp "MACRO $cell\\s.*?SIZE\\s+(\\S+)\\s+BY\\s+(\\S+)\\s*;" $t -> w h]} { err "no SIZE for $cell in $file" }
    set pins {}
    foreach {- p body} [regexp -all -inline {PIN (\S+)\s(.*?)END \1\s} $t] {
        set dir ""; set use SIGNAL
        regexp {DIRECTION (\S+) ;} $body -> dir
        regexp {USE (\S+) ;} $body -> use
        lappend pins $p [list $dir $use]
    }
    return [list $w $h $pins]
}

set o {}
proc out {args} { global o; foreach l $args { lappend o $l } }

# tables
# a 2-D table from the characterisation dict: row keys is, column keys js
proc tab2 {C key is js} {
    set rows {}
    foreach i $is {
        set r {}
        foreach j $js { lappend r [dict get $C $key $i,$j] }
        lappend rows [row $r]
    }
    return $rows
}
proc seq {n} { set l {}; for {set i 0} {$i < $n} {incr i} { lappend l $i }; return $l }
proc emit {name tmpl idx rows ind} {
    out "$ind$name ($tmpl) \{"
    set k 1
    foreach ix $idx { out "$ind  index_$k ([row $ix]);"; incr k }
    if {[llength $rows] == 1} {
        out "$ind  values ([lindex $rows 0]);"
    } else {
        out "$ind  values ( \\"
        set last [expr {[llength $rows] - 1}]
        set i 0
        foreach r $rows { set sep [expr {$i < $last ? ", \\" : " \\"}]; out "$ind    $r$sep"; incr i }
        out "$ind  );"
    }
    out "$ind\}"
}
# mean over the NLDM grid of a per-point quantity (pin caps, passive energies per slew)
proc grid_mean {C key} {
    set s 0; set n 0; set lo Inf; set hi -Inf
    dict for {k v} [dict get $C $key] { set s [expr {$s + $v}]; incr n; set lo [expr {min($lo, $v)}]; set hi [expr {max($hi, $v)}] }
    return [list [expr {$s / $n}] $lo $hi]
}
proc per_slew {C key is} {
    set r {}
    foreach i $is {
        set s 0
        for {set j 0} {$j < 7} {incr j} { set s [expr {$s + [dict get $C $key $i,$j]}] }
        lappend r [expr {$s / 7.0}]
    }
    return $r
}

# one cell group of a Liberty file written by this writer, as lines
proc kept_cell {file cell} {
    set lines [split [readfile $file] \n]
    set i [lsearch -exact $lines "  cell ($cell) \{"]
    if {$i < 0} { return "" }
    set depth 0
    for {set j $i} {$j < [llength $lines]} {incr j} {
        set l [lindex $lines $j]
        incr depth [expr {[regexp -all \{ $l] - [regexp -all \} $l]}]
        if {$depth == 0} { return [lrange $lines $i $j] }
    }
    return ""
}

set first 1
set chunks [dict create]
foreach cell $opt(-cells) {
    set cf [file join $opt(-char) $cell ${cell}_$corner.char]
    set lf [file join $opt(-lef) $cell $cell.lef]
    if {![file readable $cf] && [info exists opt(-keep)] && [file readable $opt(-keep)]} {
        set k [kept_cell $opt(-keep) $cell]
        if {[llength $k]} { dict set chunks $cell $k; continue }
    }
    foreach f [list $cf $lf] { if {![file readable $f]} { err "missing $f (run: make lib CELL=$cell)" } }
    set C [readfile $cf]
    if {[catch {dict size $C}]} { err "$cf is not a characterisation result" }
    # a cell with an asynchronous clear (RESET_B) and one without D (reset synchroniser)
    set rst [dict exists $C reset]
    set hasd [expr {![dict exists $C has_d] || [dict get $C has_d]}]
    set need {cell_rise rise_tr pow_rise clk_pow_rise clk_pow_fall cap_clk_rise cap_clk_fall mpwh_rise mpwl_rise leak}
    if {$hasd} { lappend need cell_fall fall_tr pow_fall d_pow_rise d_pow_fall cap_d_rise cap_d_fall setup_rise setup_fall hold_rise hold_fall }
    if {$rst} { lappend need rst_cell_fall rst_fall_tr rst_pow_fall rb_pow_rise rb_pow_fall cap_rb_rise cap_rb_fall rec_rise rem_rise mpwr_rise rst_slews }
    if {!$hasd && !$rst} { err "$cf: a cell without D must have RESET_B" }
    foreach k $need {
        if {![dict exists $C $k]} { err "$cf has no $k (characterisation incomplete)" }
    }
    if {[dict get $C cell] ne $cell || [dict get $C corner] ne $corner} { err "$cf is for [dict get $C cell] [dict get $C corner]" }
    # the NLDM grid: every load, the CLK slews from the first up to the last at which the cell
    # captures (flow/lib_char.tcl's probe; all seven for a static flop)
    set NS [dict get $C nldm_slews]
    if {$NS ne [seq [llength $NS]] || [llength $NS] < 2 || [dict get $C nldm_loads] ne [seq 7]
        || abs([lindex [dict get $C slews] [lindex $NS end]] - [dict get $C max_clk_slew]) > 1e-9} {
        err "$cf holds a partial NLDM grid (a quick run): run make lib CELL=$cell"
    }
    if {$rst && [dict get $C rst_slews] ne [seq 7]} { err "$cf holds a partial clear-arc grid (a quick run): run make lib CELL=$cell" }
    foreach k {cons_clk_slews max_clk_slew parts} { if {![dict exists $C $k]} { err "$cf has no $k (characterisation incomplete)" } }
    foreach p {nldm cons mpw misc} { if {$p ni [dict get $C parts]} { err "$cf lacks part $p (a partial run)" } }
    lassign [lef_info $lf $cell] w h pins
    if {$first} {
        set first 0
        set vdd [dict get $C vdd]; set temp [dict get $C temp]
        set S [dict get $C slews]; set L [dict get $C loads]; set CS [dict get $C cslews]
        out "/* $libname: oxbow-flop-labs flip-flops on IHP SG13G2, corner $corner ([dict get $C models], $vdd V, $temp C)."
        out "   Generated by flow/lib_write.tcl from flow/lib_char.tcl ngspice runs on each cell's R+C extracted"
        out "   layout (build/<cell>/<cell>_rc.spice); do not edit, run make views."
        out "   Fixture: ideal linear ramps on the cell's pins (slew = 20-80% time), ideal capacitor on Q; delays"
        out "   50%-50%, transitions 20%-80%. Setup/hold/min pulse width: bisection to [n [dict get $C resolution_ns]] ns on"
        out "   the 10% clk->Q pushout criterion, Q loaded with [n [dict get $C cons_load]] pF. Internal energy excludes the"
        out "   load's C*VDD^2 and the clock pin's own energy (own internal_power group). Leakage: DC operating point. */"
        out "library ($libname) \{"
        out "  comment : \"oxbow-flop-labs, characterised with ngspice on the PSP models of the IHP SG13G2 kit\";"
        out "  delay_model : table_lookup;"
        out "  capacitive_load_unit (1,pf);"
        out "  current_unit : \"1uA\";"
        out "  leakage_power_unit : \"1pW\";"
        out "  pulling_resistance_unit : \"1kohm\";"
        out "  time_unit : \"1ns\";"
        out "  voltage_unit : \"1V\";"
        out "  default_cell_leakage_power : 0;"
        out "  default_fanout_load : 1;"
        out "  default_inout_pin_cap : 0.006;"
        out "  default_input_pin_cap : 0.006;"
        out "  default_leakage_power_density : 0;"
        out "  default_max_capacitance : [n [lindex $L end]];"
        out "  default_max_transition : [n [lindex $S end]];"
        out "  default_output_pin_cap : 0;"
        out "  input_threshold_pct_fall : 50;"
        out "  input_threshold_pct_rise : 50;"
        out "  output_threshold_pct_fall : 50;"
        out "  output_threshold_pct_rise : 50;"
        out "  slew_derate_from_library : 1;"
        out "  slew_lower_threshold_pct_fall : 20;"
        out "  slew_lower_threshold_pct_rise : 20;"
        out "  slew_upper_threshold_pct_fall : 80;"
        out "  slew_upper_threshold_pct_rise : 80;"
        out "  nom_process : 1;"
        out "  nom_temperature : [n $temp];"
        out "  nom_voltage : [n $vdd];"
        out "  operating_conditions ($libname) \{"
        out "    process : 1;"
        out "    temperature : [n $temp];"
        out "    voltage : [n $vdd];"
        out "  \}"
        out "  default_operating_conditions : $libname;"
        out "  lu_table_template (CONSTRAINT_4x4) \{"
        out "    variable_1 : constrained_pin_transition;"
        out "    variable_2 : related_pin_transition;"
        out "    index_1 ([row $CS]);"
        out "    index_2 ([row $CS]);"
        out "  \}"
        out "  lu_table_template (mpw_CONSTRAINT_4x4) \{"
        out "    variable_1 : constrained_pin_transition;"
        out "    index_1 ([row $CS]);"
        out "  \}"
        out "  lu_table_template (TIMING_DELAY_7x7ds1) \{"
        out "    variable_1 : input_net_transition;"
        out "    variable_2 : total_output_net_capacitance;"
        out "    index_1 ([row $S]);"
        out "    index_2 ([row $L]);"
        out "  \}"
        out "  power_lut_template (POWER_7x7ds1) \{"
        out "    variable_1 : input_transition_time;"
        out "    variable_2 : total_output_net_capacitance;"
        out "    index_1 ([row $S]);"
        out "    index_2 ([row $L]);"
        out "  \}"
        out "  power_lut_template (passive_POWER_7x1ds1) \{"
        out "    variable_1 : input_transition_time;"
        out "    index_1 ([row $S]);"
        out "  \}"
    } else {
        if {[dict get $C slews] ne $S || [dict get $C loads] ne $L || [dict get $C cslews] ne $CS} { err "$cf uses other index points than the first cell" }
    }
    set SA [lmap i $NS {lindex [dict get $C slews] $i}]
    set CX [dict get $C cons_clk_slews]
    set MX [dict get $C max_clk_slew]
    set area [expr {$w * $h}]
    set fp [regsub {_[0-9]+$} $cell {}]
    set mark [llength $o]
    out "  cell ($cell) \{"
    out "    area : [n $area];"
    out "    cell_footprint : \"$fp\";"
    set lk [dict get $C leak]
    set tot 0
    dict for {st v} $lk { set tot [expr {$tot + $v}] }
    out "    cell_leakage_power : [n [expr {$tot / [dict size $lk]}]];"
    foreach st [lsort [dict keys $lk]] {
        out "    leakage_power () \{"
        out "      value : [n [dict get $lk $st]];"
        out "      when : \"$st\";"
        out "    \}"
    }
    # a synchroniser (latency L > 1) is a chain of L flip-flops: IQ1 <- D, ..., IQ <- IQ<L-1>;
    # never picked by synthesis for a plain flip-flop (dont_use)
    set lat [expr {[dict exists $C latency] ? [dict get $C latency] : 1}]
    set fall [expr {[dict exists $C edge] && [dict get $C edge] eq "fall"}]
    set outs [expr {[dict exists $C outputs] ? [dict get $C outputs] : {Q}}]
    set ckon [expr {$fall ? "!CLK" : "CLK"}]
    set edge [expr {$fall ? "falling" : "rising"}]
    if {$lat > 1} { out "    dont_use : true;" }
    # every stage cleared by RESET_B low; without D the first stage takes a constant 1
    set prev [expr {$hasd ? "D" : "1"}]
    for {set st 1} {$st <= $lat} {incr st} {
        set iq [expr {$st == $lat ? "IQ" : "IQ$st"}]
        out "    ff ($iq,[string map {IQ IQN} $iq]) \{"
        if {$rst} { out "      clear : \"!RESET_B\";" }
        out "      clocked_on : \"$ckon\";"
        out "      next_state : \"$prev\";"
        out "    \}"
        set prev $iq
    }
    set have {}
    foreach {p info} $pins {
        lassign $info dir use
        if {$use in {POWER GROUND}} continue
        lappend have $p
    }
    set ins [concat CLK [expr {$hasd ? "D" : ""}] [expr {$rst ? "RESET_B" : ""}]]
    if {[lsort $have] ne [lsort [concat $ins $outs]]} { err "$lf: signal pins [lsort $have], characterised [concat $ins $outs]" }
    if {"Q_N" in $outs} {
        foreach k [concat {qn_cell_fall qn_fall_tr} [expr {$hasd ? {qn_cell_rise qn_rise_tr} : {}}] [expr {$rst ? {qn_rst_cell_rise qn_rst_rise_tr} : {}}]] {
            if {![dict exists $C $k]} { err "$cf has no $k (characterisation incomplete)" }
        }
    }
    # CLK
    lassign [grid_mean $C cap_clk_rise] cr crlo crhi
    lassign [grid_mean $C cap_clk_fall] cf cflo cfhi
    out "    pin (CLK) \{"
    out "      clock : true;"
    out "      direction : \"input\";"
    out "      max_transition : [n $MX];"
    out "      capacitance : [n [expr {($cr + $cf) / 2}]];"
    out "      rise_capacitance : [n $cr];"
    out "      rise_capacitance_range ([n $crlo], [n $crhi]);"
    out "      fall_capacitance : [n $cf];"
    out "      fall_capacitance_range ([n $cflo], [n $cfhi]);"
    out "      timing () \{"
    out "        related_pin : \"CLK\";"
    out "        timing_type : min_pulse_width;"
    set hp {}; set lp {}
    foreach i [seq [llength $CX]] { lappend hp [dict get $C mpwh_rise 0,$i]; lappend lp [dict get $C mpwl_rise 0,$i] }
    emit rise_constraint mpw_CONSTRAINT_4x4 [list $CX] [list [row $hp]] "        "
    emit fall_constraint mpw_CONSTRAINT_4x4 [list $CX] [list [row $lp]] "        "
    out "      \}"
    out "      internal_power () \{"
    emit rise_power passive_POWER_7x1ds1 [list $SA] [list [row [per_slew $C clk_pow_rise $NS]]] "        "
    emit fall_power passive_POWER_7x1ds1 [list $SA] [list [row [per_slew $C clk_pow_fall $NS]]] "        "
    out "      \}"
    out "    \}"
    # D (none on a reset synchroniser)
    if {$hasd} {
        lassign [grid_mean $C cap_d_rise] dr drlo drhi
        lassign [grid_mean $C cap_d_fall] df dflo dfhi
        out "    pin (D) \{"
        out "      direction : \"input\";"
        out "      nextstate_type : \"data\";"
        out "      max_transition : [n [lindex $S end]];"
        out "      capacitance : [n [expr {($dr + $df) / 2}]];"
        out "      rise_capacitance : [n $dr];"
        out "      rise_capacitance_range ([n $drlo], [n $drhi]);"
        out "      fall_capacitance : [n $df];"
        out "      fall_capacitance_range ([n $dflo], [n $dfhi]);"
        foreach {tt key} [list setup_$edge setup hold_$edge hold] {
            out "      timing () \{"
            out "        related_pin : \"CLK\";"
            out "        timing_type : $tt;"
            emit rise_constraint CONSTRAINT_4x4 [list $CS $CX] [tab2 $C ${key}_rise [seq 4] [seq [llength $CX]]] "        "
            emit fall_constraint CONSTRAINT_4x4 [list $CS $CX] [tab2 $C ${key}_fall [seq 4] [seq [llength $CX]]] "        "
            out "      \}"
        }
        out "      internal_power () \{"
        out "        when : \"[expr {$fall ? "CLK" : "!CLK"}]\";"
        emit rise_power passive_POWER_7x1ds1 [list $SA] [list [row [per_slew $C d_pow_rise $NS]]] "        "
        emit fall_power passive_POWER_7x1ds1 [list $SA] [list [row [per_slew $C d_pow_fall $NS]]] "        "
        out "      \}"
        out "    \}"
    }
    # RESET_B: capacitance (Q unchanged), recovery and removal of its release against the active
    # CLK edge (index_1 its slew, index_2 CLK's), its low pulse width (over its slew), own energy
    if {$rst} {
        set SR [lmap i [dict get $C rst_slews] {lindex [dict get $C slews] $i}]
        lassign [grid_mean $C cap_rb_rise] rr rrlo rrhi
        lassign [grid_mean $C cap_rb_fall] rf rflo rfhi
        out "    pin (RESET_B) \{"
        out "      direction : \"input\";"
        out "      max_transition : [n [lindex $S end]];"
        out "      capacitance : [n [expr {($rr + $rf) / 2}]];"
        out "      rise_capacitance : [n $rr];"
        out "      rise_capacitance_range ([n $rrlo], [n $rrhi]);"
        out "      fall_capacitance : [n $rf];"
        out "      fall_capacitance_range ([n $rflo], [n $rfhi]);"
        foreach {tt key} [list recovery_$edge rec removal_$edge rem] {
            out "      timing () \{"
            out "        related_pin : \"CLK\";"
            out "        timing_type : $tt;"
            emit rise_constraint CONSTRAINT_4x4 [list $CS $CX] [tab2 $C ${key}_rise [seq 4] [seq [llength $CX]]] "        "
            out "      \}"
        }
        out "      timing () \{"
        out "        related_pin : \"RESET_B\";"
        out "        timing_type : min_pulse_width;"
        set wp {}
        foreach i [seq 4] { lappend wp [dict get $C mpwr_rise $i,0] }
        emit fall_constraint mpw_CONSTRAINT_4x4 [list $CS] [list [row $wp]] "        "
        out "      \}"
        out "      internal_power () \{"
        emit rise_power passive_POWER_7x1ds1 [list $SR] [list [row [per_slew $C rb_pow_rise [dict get $C rst_slews]]]] "        "
        emit fall_power passive_POWER_7x1ds1 [list $SR] [list [row [per_slew $C rb_pow_fall [dict get $C rst_slews]]]] "        "
        out "      \}"
        out "    \}"
    }
    # Q (and Q_N: its own delay tables; the flop's internal energy is on Q's arcs)
    foreach pin $outs {
        set pre [expr {$pin eq "Q" ? "" : "qn_"}]
        out "    pin ($pin) \{"
        out "      direction : \"output\";"
        out "      function : \"[expr {$pin eq "Q" ? "IQ" : "IQN"}]\";"
        out "      min_capacitance : [n [lindex $L 0]];"
        out "      max_capacitance : [n [lindex $L end]];"
        out "      timing () \{"
        out "        related_pin : \"CLK\";"
        out "        timing_sense : non_unate;"
        out "        timing_type : ${edge}_edge;"
        # (without D the clocked arc is one-way: Q only rises on CLK, it falls through the clear)
        foreach {g key} {cell_rise cell_rise rise_transition rise_tr cell_fall cell_fall fall_transition fall_tr} {
            if {![dict exists $C $pre$key]} continue
            emit $g TIMING_DELAY_7x7ds1 [list $SA $L] [tab2 $C $pre$key $NS [seq 7]] "        "
        }
        out "      \}"
        if {$rst} {
            # the asynchronous clear: Q falls (clear), Q_N rises (preset), as the kit's dfrbp
            set cr [expr {$pin eq "Q" ? {clear positive_unate fall} : {preset negative_unate rise}}]
            lassign $cr tt sense dir
            out "      timing () \{"
            out "        related_pin : \"RESET_B\";"
            out "        timing_sense : $sense;"
            out "        timing_type : $tt;"
            emit cell_$dir TIMING_DELAY_7x7ds1 [list $SR $L] [tab2 $C ${pre}rst_cell_$dir [dict get $C rst_slews] [seq 7]] "        "
            emit ${dir}_transition TIMING_DELAY_7x7ds1 [list $SR $L] [tab2 $C ${pre}rst_${dir}_tr [dict get $C rst_slews] [seq 7]] "        "
            out "      \}"
        }
        if {$pin eq "Q"} {
            out "      internal_power () \{"
            out "        related_pin : \"CLK\";"
            emit rise_power POWER_7x7ds1 [list $SA $L] [tab2 $C pow_rise $NS [seq 7]] "        "
            if {$hasd} { emit fall_power POWER_7x7ds1 [list $SA $L] [tab2 $C pow_fall $NS [seq 7]] "        " }
            out "      \}"
            if {$rst} {
                # the clear's energy above RESET_B's own (on its pin)
                out "      internal_power () \{"
                out "        related_pin : \"RESET_B\";"
                emit fall_power POWER_7x7ds1 [list $SR $L] [tab2 $C rst_pow_fall [dict get $C rst_slews] [seq 7]] "        "
                out "      \}"
            }
        }
        out "    \}"
    }
    out "  \}"
    dict set chunks $cell [lrange $o $mark end]
    set o [lrange $o 0 [expr {$mark - 1}]]
}
if {$first} { err "no characterised cell (at least one is needed for the library header)" }
foreach cell $opt(-cells) { out {*}[dict get $chunks $cell] }
out "\}"
file mkdir [file dirname $opt(-out)]
set f [open $opt(-out).tmp w]; puts $f [join $o \n]; close $f
file rename -force $opt(-out).tmp $opt(-out)
puts "RESULT lib_$corner [file normalize $opt(-out)]"
