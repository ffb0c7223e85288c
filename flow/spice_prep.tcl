# flow/spice_prep.tcl -- netlist preparation shared by the ngspice benches (source it).
#
# ox_spice_prep <netlist> <cell> <outfile>
#   Copies <netlist> to <outfile> ready for ngspice and returns the port list of .subckt <cell>
#   (in its order). On a problem it raises a Tcl error whose message is the one-line reason.
#  - M cards become X calls ("MMN_C1 ..." -> "XMMN_C1 ..."): in the kit the lv MOS models
#    sg13_lv_nmos/pmos are subcircuits wrapping the PSP OSDI model, so an M card naming them
#    does not resolve in ngspice. X cards (xschem sim netlist, kit SPICE, Magic extraction) pass.
#  - xschem's commented "**.subckt"/"**.ends" (simulation-mode netlist) are uncommented,
#  - Magic's trailing "**FLOATING" marks on capacitors are stripped (not a comment to ngspice),
#  - ".end" is dropped, so the result can be .include'd.
#  - expose: internal nets of <cell> (as the netlist names them, e.g. ox_dfftg_1_1/D) appended to
#    its .subckt port list, so a bench can probe them as ordinary nodes (nothing else changes).
proc ox_spice_prep {netlist cell outfile {expose {}}} {
    if {![file isfile $netlist]} { error "netlist not found: $netlist" }
    set f [open $netlist]; set src [read $f]; close $f
    set out {}; set ports {}; set found 0; set inports 0
    foreach line [split $src \n] {
        set t [string trim $line]
        if {[regexp -nocase {^\*\*\.(subckt|ends)\y(.*)$} $t -> kw rest]} { set line ".$kw$rest"; set t $line }
        if {[regexp -nocase {^\.end$} $t]} continue
        regsub {\s+\*\*FLOATING\s*$} $line {} line
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $t -> name rest] && [string equal -nocase $name $cell]} {
            if {$found} { error "two .subckt $cell in $netlist" }
            set found 1
            foreach p $rest { if {[string first = $p] < 0} { lappend ports $p } }
            set inports 1
            if {[llength $expose]} {
                # the nets must exist inside the subcircuit (checked below), appended after the ports
                set line "$line [join $expose { }]"
                set exposeat [llength $out]
            }
        } elseif {$inports && [regexp {^\+(.*)$} $t -> rest]} {
            # port list continued on "+" lines
            foreach p $rest { if {[string first = $p] < 0} { lappend ports $p } }
        } else {
            set inports 0
        }
        if {[regexp -nocase {^m} $t]} { set line "X$t" }
        lappend out $line
    }
    if {!$found} { error "no .subckt $cell in $netlist" }
    if {[llength $expose]} {
        # ports continued on "+" lines: move the exposed nets to the end of the port list
        set i [expr {$exposeat + 1}]
        while {$i < [llength $out] && [regexp {^\+} [string trim [lindex $out $i]]]} { incr i }
        if {$i > $exposeat + 1} {
            set hdr [lindex $out $exposeat]
            set hdr [string range $hdr 0 end-[string length " [join $expose { }]"]]
            lset out $exposeat $hdr
            lset out [expr {$i - 1}] "[lindex $out [expr {$i - 1}]] [join $expose { }]"
        }
        set toks [string tolower [regexp -all -inline {\S+} [join [lrange $out $i end] " "]]]
        foreach n $expose {
            if {[lsearch -exact $toks [string tolower $n]] < 0} {
                error "net $n to probe is not in .subckt $cell of $netlist"
            }
            lappend ports $n
        }
    }
    set f [open $outfile w]; puts $f [join $out \n]; close $f
    return $ports
}

# ox_dut_conn <ports> <cell> <pin->net dict>: the DUT's node list in .subckt order; every port
# must be named in the dict and every dict pin must be a port (error otherwise).
proc ox_dut_conn {ports cell map} {
    set conn {}; set seen {}
    foreach p $ports {
        set P [string toupper $p]
        if {![dict exists $map $P]} { error "unexpected pin '$p' on .subckt $cell (want [dict keys $map])" }
        lappend conn [dict get $map $P]; lappend seen $P
    }
    foreach P [dict keys $map] { if {$P ni $seen} { error "pin $P missing on .subckt $cell" } }
    return $conn
}

# The kit's .spiceinit copied into <dir>, with ngspice held to one thread: these netlists are a
# few dozen devices, and ngspice's own threads then cost CPU without speed (the sdff function
# bench: 34 CPU s multi-threaded, 5.5 CPU s on one thread, measured); benches run in parallel
# processes instead.
# Benches of two corners may share <dir> (char_cell runs tt and ss side by side): the file is
# written under a name of its own and renamed over .spiceinit, so an ngspice starting meanwhile
# reads the old or the new file whole, never a truncated one (it then loaded no models: "Unknown
# model type psp103va", seen on the kit's dfrbp_1 at ss).
proc ox_spiceinit {kitfile dir} {
    set f [open $kitfile]; set si [read $f]; close $f
    set tmp [file join $dir .spiceinit.[pid]]
    set f [open $tmp w]; puts $f "set num_threads=1\n$si"; close $f
    file rename -force $tmp [file join $dir .spiceinit]
}
