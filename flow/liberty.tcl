# flow/liberty.tcl -- a small Liberty reader (source it): enough to take our own files apart
# again (flow/verilog_write.tcl, tests/t_views.tcl). Not a validator: OpenSTA is the judge.
#
# lib_parse <file> -> the library group as a node. A node is a dict:
#   type  group type (library, cell, pin, timing, ...)     name  its argument(s), unquoted
#   attrs simple attributes, name -> value (unquoted)     cattrs complex attributes, name -> list
#   kids  child nodes, in order
# lib_kids <node> <type> ?name?   child groups of a type (and name)
# lib_attr <node> <name>         a simple attribute ("" when absent)
# lib_table <node>               {index_1 index_2 values} of a table group, as Tcl lists of numbers
# lib_lookup <table> <x1> ?x2?   bilinear interpolation / extrapolation, as OpenSTA does inside a
#                                table (linear on each axis)

proc lib_parse {file} {
    set fh [open $file]; set t [read $fh]; close $fh
    regsub -all {/\*.*?\*/} $t { } t
    regsub -all {\\\n} $t { } t
    # tokens: strings, words, punctuation
    set toks [regexp -all -inline {"[^"]*"|[^\s(){}:;,"]+|[(){}:;,]} $t]
    set ::lib_toks $toks
    set ::lib_i 0
    set top [lib__stmt]
    if {$top eq "" || [dict get $top type] ne "library"} { error "$file: no library group" }
    return $top
}
proc lib__peek {} { lindex $::lib_toks $::lib_i }
proc lib__next {} { set t [lindex $::lib_toks $::lib_i]; incr ::lib_i; return $t }
proc lib__unq {s} { if {[string index $s 0] eq "\""} { return [string range $s 1 end-1] }; return $s }
# one statement: "name : value ;" | "name ( args ) ;" | "name ( args ) { ... }"
proc lib__stmt {} {
    set name [lib__next]
    set p [lib__next]
    if {$p eq ":"} {
        set v {}
        while {[lib__peek] ne ";" && [lib__peek] ne "\}" && $::lib_i < [llength $::lib_toks]} { lappend v [lib__unq [lib__next]] }
        if {[lib__peek] eq ";"} { lib__next }
        return [list attr $name [join $v { }]]
    }
    if {$p ne "("} { error "Liberty syntax near '$name $p' (token $::lib_i)" }
    set args {}
    while {[set t [lib__next]] ne ")"} {
        if {$t eq ""} { error "Liberty: unterminated ( after $name" }
        if {$t ne ","} { lappend args [lib__unq $t] }
    }
    if {[lib__peek] eq ";"} { lib__next; return [list cattr $name $args] }
    if {[lib__peek] ne "\{"} {
        # a complex attribute without ';' before the closing brace
        return [list cattr $name $args]
    }
    lib__next
    set node [dict create type $name name [join $args { }] attrs {} cattrs {} kids {}]
    while {[lib__peek] ne "\}"} {
        if {$::lib_i >= [llength $::lib_toks]} { error "Liberty: unterminated group $name" }
        set s [lib__stmt]
        switch -- [lindex $s 0] {
            attr  { dict set node attrs [lindex $s 1] [lindex $s 2] }
            cattr { dict set node cattrs [lindex $s 1] [lindex $s 2] }
            default { dict lappend node kids $s }
        }
    }
    lib__next
    return $node
}
proc lib_kids {node type {name *}} {
    set r {}
    foreach k [dict get $node kids] {
        if {[dict get $k type] eq $type && [string match $name [dict get $k name]]} { lappend r $k }
    }
    return $r
}
proc lib_attr {node name} {
    set a [dict get $node attrs]
    expr {[dict exists $a $name] ? [dict get $a $name] : ""}
}
proc lib_nums {s} { return [lmap x [split [string map {"," " "} $s]] {if {$x eq ""} continue; set x}] }
proc lib_table {node} {
    set c [dict get $node cattrs]
    set i1 {}; set i2 {}
    if {[dict exists $c index_1]} { set i1 [lib_nums [join [dict get $c index_1]]] }
    if {[dict exists $c index_2]} { set i2 [lib_nums [join [dict get $c index_2]]] }
    set vals {}
    foreach row [dict get $c values] { lappend vals [lib_nums $row] }
    return [list $i1 $i2 $vals]
}
# interpolation on one axis: the segment holding x (or the end segment, extrapolating)
proc lib__seg {idx x} {
    set n [llength $idx]
    if {$n == 1} { return {0 0 0.0} }
    for {set k 0} {$k < $n - 2} {incr k} { if {$x <= [lindex $idx [expr {$k+1}]]} break }
    set a [lindex $idx $k]; set b [lindex $idx [expr {$k+1}]]
    return [list $k [expr {$k+1}] [expr {($x - $a) / double($b - $a)}]]
}
proc lib_lookup {tab x1 {x2 ""}} {
    lassign $tab i1 i2 v
    if {[llength $v] == 1 && [llength $i2] == 0 && [llength $i1] > 1} {
        # one row over index_1
        set v [lmap e [lindex $v 0] {list $e}]
    }
    lassign [lib__seg $i1 $x1] a b f
    if {$x2 eq "" || [llength $i2] == 0} {
        set va [lindex $v $a 0]; set vb [lindex $v $b 0]
        return [expr {$va + $f * ($vb - $va)}]
    }
    lassign [lib__seg $i2 $x2] c d g
    set v00 [lindex $v $a $c]; set v01 [lindex $v $a $d]; set v10 [lindex $v $b $c]; set v11 [lindex $v $b $d]
    return [expr {(1-$f)*(1-$g)*$v00 + (1-$f)*$g*$v01 + $f*(1-$g)*$v10 + $f*$g*$v11}]
}
