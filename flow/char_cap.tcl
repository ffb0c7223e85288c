# flow/char_cap.tcl -- D and CLK input capacitance by charge integration (source it).
# METHOD.md "Input load": the charge drawn through the 0 V ammeter between the FO4 driver and the
# pin (Vmd, Vmclk of flow/char_fixture.tcl) over one edge, divided by VDD.  The unit "sg13g2_inv_1
# inputs" is the same measurement on one sg13g2_inv_1 input (itself driving an FO4 load).
#
#   cap::decks <ctx>          -> jobs: the DUT deck and the inv_1 unit deck
#   cap::parse <ctx> <out>    -> dict cap_d_fF cap_d_clklow_fF cap_d_clkhigh_fF cap_clk_fF cap_inv1_fF
#                                cap_d_inv cap_clk_inv, slews at the DUT pins (20-80 %, ps)
# Events (ideal, x the corner's scale, ns): D rises 0.2 and falls 0.8 with CLK low, CLK rises 1.4,
# D rises 2.0 and falls 2.6 with CLK high, CLK falls 3.2; each integrated over 0.55 ns from its start.
namespace eval cap {
    variable events {drl 0.2 dfl 0.8 cr 1.4 drh 2.0 dfh 2.6 cf 3.2}
}

proc cap::deck {ctx dut} {
    variable events
    set s [char::tget [dict get $ctx sweep] scale [dict get $ctx corner]]
    set vdd [dict get $ctx vdd]; set r [dict get $ctx ramp]; set F char::fmt
    foreach {k t} $events { set T($k) [expr {$t * $s * 1e-9}] }
    set clk "PWL(0 0 [$F $T(cr)] 0 [$F [expr {$T(cr)+$r}]] $vdd [$F $T(cf)] $vdd [$F [expr {$T(cf)+$r}]] 0)"
    set d "PWL(0 0"
    foreach {a b} {drl dfl drh dfh} {
        append d " [$F $T($a)] 0 [$F [expr {$T($a)+$r}]] $vdd [$F $T($b)] $vdd [$F [expr {$T($b)+$r}]] 0"
    }
    append d ")"
    set name cap_[dict get $ctx corner]_$dut
    set deck [char::header $ctx "input load: [expr {$dut eq "inv" ? "sg13g2_inv_1 unit" : [dict get $ctx cell]}] [dict get $ctx corner]"]
    lappend deck {*}[char::circuit $ctx $clk $d [expr {$dut eq "inv" ? "inv" : ""}]]
    lappend deck ".control" "set num_threads=1" "tran 5p [$F [expr {3.9 * $s * 1e-9}]]"
    set w [expr {0.55 * $s * 1e-9}]
    foreach {k t} $events {
        set src [expr {[string index $k 0] eq "c" ? "vmclk" : "vmd"}]
        lappend deck "meas tran q_$k integ i($src) from=[$F $T($k)] to=[$F [expr {$T($k) + $w}]]"
    }
    set lo [expr {0.2*$vdd}]; set hi [expr {0.8*$vdd}]
    foreach pin {clk_dut d_dut} {
        lappend deck "meas tran ${pin}_r1 when v($pin)=$lo rise=1" "meas tran ${pin}_r2 when v($pin)=$hi rise=1"
        lappend deck "meas tran ${pin}_f1 when v($pin)=$hi fall=1" "meas tran ${pin}_f2 when v($pin)=$lo fall=1"
    }
    lappend deck "echo CAP \$&q_drl \$&q_dfl \$&q_cr \$&q_drh \$&q_dfh \$&q_cf"
    lappend deck "echo SLEW \$&clk_dut_r1 \$&clk_dut_r2 \$&clk_dut_f1 \$&clk_dut_f2 \$&d_dut_r1 \$&d_dut_r2 \$&d_dut_f1 \$&d_dut_f2"
    lappend deck "quit" ".endc" ".end"
    return [list $name $deck]
}
proc cap::decks {ctx} { return [concat [cap::deck $ctx dut] [cap::deck $ctx inv]] }

proc cap::parse {ctx out} {
    set vdd [dict get $ctx vdd]; set c [dict get $ctx corner]
    foreach dut {dut inv} {
        set txt [dict get $out cap_${c}_$dut]
        if {![regexp {CAP (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)} $txt -> drl dfl cr drh dfh cf]} {
            error "input-load bench cap_${c}_$dut failed (see [dict get $ctx dir]/cap_${c}_$dut.log)"
        }
        # fF: rising edges draw positive charge, falling edges return it
        foreach k {drl dfl cr drh dfh cf} { set Q($dut,$k) [expr {abs([set $k]) / $vdd * 1e15}] }
        if {$dut eq "dut"} {
            regexp {SLEW (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)} $txt -> a b e f g h i j
        }
    }
    set R [dict create]
    set unit [expr {($Q(inv,drl) + $Q(inv,dfl)) / 2.0}]
    set dlow [expr {($Q(dut,drl) + $Q(dut,dfl)) / 2.0}]
    set dhigh [expr {($Q(dut,drh) + $Q(dut,dfh)) / 2.0}]
    set ck [expr {($Q(dut,cr) + $Q(dut,cf)) / 2.0}]
    dict set R cap_d_fF [expr {max($dlow, $dhigh)}]
    dict set R cap_d_clklow_fF $dlow
    dict set R cap_d_clkhigh_fF $dhigh
    dict set R cap_clk_fF $ck
    dict set R cap_inv1_fF $unit
    dict set R cap_d_inv [expr {max($dlow, $dhigh) / $unit}]
    dict set R cap_clk_inv [expr {$ck / $unit}]
    if {[info exists j]} {
        dict set R slew_clk_rise_ps [expr {($b - $a)*1e12}]
        dict set R slew_clk_fall_ps [expr {($f - $e)*1e12}]
        dict set R slew_d_rise_ps [expr {($h - $g)*1e12}]
        dict set R slew_d_fall_ps [expr {($j - $i)*1e12}]
    }
    return $R
}
