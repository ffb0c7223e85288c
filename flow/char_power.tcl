# flow/char_power.tcl -- power at 25% data activity and the t_DQ spread over data patterns (source it).
# METHOD.md "Power and energy" and "Matched delays".  Stimulus: tests/cases/<lab>/char_activity.txt.
#
#   power::decks <ctx>            -> jobs {name deck ...}: one deck per clock frequency x pattern
#   power::parse <ctx> <outputs>  -> dict power_<pat>_<MHz>_uW, energy_<pat>_<MHz>_fJ
#   spread::deck <ctx> <off_r> <off_f> -> jobs for the pattern bench (ideal offsets in ps)
#   spread::parse <ctx> <outputs> -> dict spread_r_ps spread_f_ps spread_ps tdq_list
#
# Power bench: the fixture of flow/char_fixture.tcl; clock period T, active CLK edges (ideal) at
# T/2 + kT, D takes bit k at kT - T/4 (a quarter period before edge k); the first `settle` cycles are
# the pattern's own tail (the sequence is periodic), then the whole pattern is measured:
# power = -VDD x mean(i(Vdut)) over whole cycles; energy per cycle = power / f.  Internal step capped at
# 100 ps (against 20 ps: power within 0.4 %, a third of the time).
namespace eval power {}
namespace eval spread {}

proc power::bits_wave {bits T vdd r lead} {
    # PWL of D: bit k from kT - lead (ramps of r)
    set F char::fmt
    set cur [lindex $bits 0]
    set w [list 0 [expr {$cur * $vdd}]]
    for {set k 1} {$k < [llength $bits]} {incr k} {
        set b [lindex $bits $k]
        if {$b == $cur} continue
        set t [expr {$k * $T - $lead}]
        lappend w [$F $t] [expr {$cur * $vdd}] [$F [expr {$t + $r}]] [expr {$b * $vdd}]
        set cur $b
    }
    return "PWL([join $w { }])"
}

proc power::decks {ctx} {
    set act [dict get $ctx activity]
    set vdd [dict get $ctx vdd]; set r [dict get $ctx ramp]; set F char::fmt
    set settle [char::tget $act settle]
    set jobs {}
    foreach f [char::tget $act freq] {
        set T [expr {1.0 / $f}]
        foreach pat {fixed random} {
            set pb [char::tget $act $pat]
            set N [llength $pb]
            # cycles -settle .. N-1, periodic: cycle k carries pb[k mod N]
            set bits {}
            for {set k [expr {-$settle}]} {$k < $N} {incr k} { lappend bits [lindex $pb [expr {($k % $N + $N) % $N}]] }
            set clk "PULSE(0 $vdd [$F [expr {$T/2}]] [$F $r] [$F $r] [$F [expr {$T/2 - $r}]] [$F $T])"
            set d [power::bits_wave $bits $T $vdd $r [expr {$T/4}]]
            set deck [char::header $ctx "power: [dict get $ctx cell] [dict get $ctx corner] $pat [expr {$f/1e6}] MHz"]
            lappend deck {*}[char::circuit $ctx $clk $d]
            set t1 [expr {$settle * $T}]; set t2 [expr {($settle + $N) * $T}]
            lappend deck ".control" "set num_threads=1" "tran 20p [$F [expr {$t2 + 1e-12}]] 0 100p"
            lappend deck "meas tran iavg avg i(vdut) from=[$F $t1] to=[$F $t2]"
            lappend deck "meas tran iload avg i(vload) from=[$F $t1] to=[$F $t2]"
            lappend deck "echo POWER \$&iavg \$&iload" "quit" ".endc" ".end"
            lappend jobs pw_[dict get $ctx corner]_${pat}_[expr {round($f/1e6)}] $deck
        }
    }
    return $jobs
}

proc power::parse {ctx out} {
    set R [dict create]
    set vdd [dict get $ctx vdd]
    dict for {name txt} $out {
        if {![regexp {^pw_[^_]+_([^_]+)_(\d+)$} $name -> pat mhz]} continue
        if {![regexp {POWER (\S+) (\S+)} $txt -> i il] || ![string is double -strict $i]} {
            error "power bench $name failed (see [dict get $ctx dir]/$name.log)"
        }
        set P [expr {-$vdd * $i}]
        dict set R power_${pat}_${mhz}_uW [expr {$P * 1e6}]
        dict set R energy_${pat}_${mhz}_fJ [expr {$P / ($mhz * 1e6) * 1e15}]
    }
    return $R
}

# Pattern bench: clock period spread_period x scale, D for the transition into bit k starts
# off_<dir> ps (ideal) before the ideal CLK edge k.  Each transition's t_DQ at the DUT's pins.
proc spread::deck {ctx off_r off_f} {
    set act [dict get $ctx activity]; set sw [dict get $ctx sweep]
    set c [dict get $ctx corner]
    set s [char::tget $sw scale $c]
    set Ts [expr {[char::tget $act spread_period] * $s * 1e-12}]
    set vdd [dict get $ctx vdd]; set r [dict get $ctx ramp]; set F char::fmt
    set bits [char::tget $act spread]
    set N [llength $bits]
    # ideal CLK edge k at (k+1) Ts
    set clk "PULSE(0 $vdd [$F $Ts] [$F $r] [$F $r] [$F [expr {$Ts/2 - $r}]] [$F $Ts])"
    set cur [lindex $bits 0]; set w [list 0 [expr {$cur * $vdd}]]
    set trans {}
    for {set k 1} {$k < $N} {incr k} {
        set b [lindex $bits $k]
        if {$b == $cur} continue
        set dir [expr {$b ? "r" : "f"}]
        set off [expr {($dir eq "r" ? $off_r : $off_f) * 1e-12}]
        set te [expr {($k + 1) * $Ts}]
        set t [expr {$te - $off}]
        lappend w [$F $t] [expr {$cur * $vdd}] [$F [expr {$t + $r}]] [expr {$b * $vdd}]
        # run length of the previous value
        set run 0
        for {set j [expr {$k-1}]} {$j >= 0 && [lindex $bits $j] == $cur} {incr j -1} { incr run }
        lappend trans [list $k $dir $run $t $te]
        set cur $b
    }
    set deck [char::header $ctx "pattern bench: [dict get $ctx cell] $c"]
    lappend deck {*}[char::circuit $ctx $clk "PWL([join $w { }])"]
    set vh [expr {$vdd/2.0}]
    lappend deck ".control" "set num_threads=1" "tran 10p [$F [expr {($N + 1.9) * $Ts}]]"
    foreach tr $trans {
        lassign $tr k dir run t te
        set e [expr {$dir eq "r" ? "rise" : "fall"}]
        lappend deck "let tc=-1" "let td=-1" "let tq=-1"
        lappend deck "meas tran tc when v(clk_dut)=$vh [char::cedge $ctx]=1 from=[$F $te]"
        lappend deck "meas tran td when v(d_dut)=$vh cross=1 from=[$F [expr {$t - 1e-12}]]"
        lappend deck "meas tran tq when v(q)=$vh $e=1 from=[$F [expr {$t - 1e-12}]]"
        lappend deck "echo PAT $k $dir $run \$&tc \$&td \$&tq"
    }
    lappend deck "quit" ".endc" ".end"
    return [list pat_$c $deck]
}

proc spread::parse {ctx out} {
    set txt [dict get $out pat_[dict get $ctx corner]]
    set l {}
    foreach line [split $txt \n] {
        if {[regexp {^PAT (\d+) (\S) (\d+) (\S+) (\S+) (\S+)} $line -> k dir run tc td tq]} {
            if {$tq <= 0 || $td <= 0} { error "pattern bench: transition at cycle $k not captured (see [dict get $ctx dir]/pat_[dict get $ctx corner].log)" }
            lappend l [list $dir $run [expr {($tq - $td)*1e12}] [expr {($tc - $td)*1e12}]]
        }
    }
    if {![llength $l]} { error "pattern bench gave no result (see [dict get $ctx dir])" }
    set R [dict create tdq_list $l]
    set all {}
    foreach dir {r f} {
        set v [lmap q $l {expr {[lindex $q 0] eq $dir ? [lindex $q 2] : [continue]}}]
        dict set R spread_${dir}_ps [expr {[tcl::mathfunc::max {*}$v] - [tcl::mathfunc::min {*}$v]}]
        lappend all {*}$v
    }
    # pattern dependence: the larger of the two directions' spreads (rise/fall mismatch is reported apart)
    dict set R spread_ps [expr {max([dict get $R spread_r_ps], [dict get $R spread_f_ps])}]
    return $R
}
