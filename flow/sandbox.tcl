# flow/sandbox.tcl -- run a layout script (staff reference or student) in a safe child interpreter.
# Sourced by flow/layout.tcl inside Magic, after flow/template.tcl.
#
# The child is `interp create -safe` and sees only:
#   - the ox:: template procs (aliases to the master's, all but ox::finish: the flow writes files),
#   - the Magic layout commands box, paint, erase, label, port, property (not GDS_* or *FILE*
#     keys: those make Magic read other files), select (not "select save"), load (a plain cell name),
#   - `file` for path arithmetic only (dirname join tail rootname extension split),
#   - `source` of a file inside the allowed folders (the script's own folder and the lab's folder),
#     read by the master, with `info script` set as plain Tcl would,
#   - `puts` to stdout/stderr (to the job's log).
# Everything else that touches the machine (exec, open, socket, cd, glob, file delete, exit, ...)
# is refused with a reason.  A refusal is remembered even when the script catches the error, so
# a script cannot hide it.  Limits: OX_SCRIPT_SECONDS (default 30) of wall time and OX_SCRIPT_CMDS
# (default 2000000) commands in the child; an endless loop ends with a "limit" reason.
#
# Usage: ox::sandbox::run <script> <allowed-folders>  -> "" on success, else a one-line reason.

namespace eval ox::sandbox {
    variable dirs {}
    variable refusals {}
    variable child ""
    variable pathsub {dirname join tail rootname extension split}
    variable refused {exec open socket cd pwd glob exit fconfigure encoding unload after vwait update
                      fcopy chan seek tell gets read close flush eof fblocked fileevent}
    variable magic {box paint erase label port}
}

proc ox::sandbox::refuse {name args} {
    variable refusals
    set what [string trim "$name [lindex $args 0]"]
    set msg "'$what' refused: a layout script runs in a safe interpreter (Magic layout commands and ox:: procs only)"
    lappend refusals $msg
    return -code error $msg
}

proc ox::sandbox::file_ {sub args} {
    variable pathsub
    if {$sub ni $pathsub} { return [refuse file $sub] }
    return [::file $sub {*}$args]
}

# inside one of the allowed folders?
proc ox::sandbox::allowed {path} {
    variable dirs
    set p [::file normalize $path]
    foreach d $dirs {
        if {[string first "$d/" $p] == 0} { return 1 }
    }
    return 0
}

proc ox::sandbox::source_ {args} {
    variable child
    set path [lindex $args end]
    if {[llength $args] != 1} { return [refuse source $path] }
    # a relative path is taken from the folder of the script being run
    set cur [$child eval {info script}]
    if {[::file pathtype $path] ne "absolute" && $cur ne ""} {
        set path [::file join [::file dirname $cur] $path]
    }
    set path [::file normalize $path]
    if {![allowed $path]} {
        variable refusals
        set msg "'source $path' refused: only files in the student's or the lab's folder may be sourced"
        lappend refusals $msg
        return -code error $msg
    }
    if {![::file isfile $path] || ![::file readable $path]} {
        return -code error "couldn't read file \"$path\": no such file"
    }
    if {[::file size $path] > 1000000} { return -code error "\"$path\" is over 1 MB: not a layout script" }
    set fh [::open $path r]; set txt [::read $fh]; ::close $fh
    set old [$child eval {info script}]
    $child eval [list info script $path]
    set code [catch {$child eval $txt} res opts]
    catch {$child eval [list info script $old]}
    return -options $opts $res
}

proc ox::sandbox::puts_ {args} {
    if {[lindex $args 0] eq "-nonewline"} { set nl 0; set args [lrange $args 1 end] } else { set nl 1 }
    switch [llength $args] {
        1 { set ch stdout; set s [lindex $args 0] }
        2 { lassign $args ch s; if {$ch ni {stdout stderr}} { return [refuse puts $ch] } }
        default { return -code error "wrong # args: should be \"puts ?-nonewline? ?channelId? string\"" }
    }
    if {$nl} { ::puts $ch "script: $s" } else { ::puts -nonewline $ch $s }
}

# a Magic command, run in the master at global level under its plain name (Magic finds its
# commands by the name they are called with: "::box" fails without a message)
proc ox::sandbox::magic_ {cmd args} { return [uplevel #0 [list $cmd {*}$args]] }

proc ox::sandbox::property_ {args} {
    if {[llength $args] >= 1 && [regexp -nocase {^GDS_|FILE} [lindex $args 0]]} {
        return [refuse property [lindex $args 0]]
    }
    return [uplevel #0 [list property {*}$args]]
}

proc ox::sandbox::select_ {args} {
    if {[llength $args] && [lindex $args 0] ni {top cell clear area box visible more less}} {
        return [refuse select [lindex $args 0]]
    }
    return [uplevel #0 [list select {*}$args]]
}

proc ox::sandbox::load_ {name args} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name] || [llength $args] > 1
        || ([llength $args] && [lindex $args 0] ni {-quiet -silent})} {
        return [refuse load $name]
    }
    return [uplevel #0 [list load $name {*}$args]]
}

proc ox::sandbox::begin_ {name args} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        return -code error "ox::begin: cell name '$name' is not a plain name (letters, digits, _)"
    }
    return [ox::begin $name {*}$args]
}

proc ox::sandbox::run {script allowed} {
    variable dirs {}; variable refusals {}; variable child
    foreach d $allowed { lappend dirs [::file normalize $d] }
    set script [::file normalize $script]
    set secs [expr {[info exists ::env(OX_SCRIPT_SECONDS)] ? $::env(OX_SCRIPT_SECONDS) : 30}]
    set cmds [expr {[info exists ::env(OX_SCRIPT_CMDS)] ? $::env(OX_SCRIPT_CMDS) : 2000000}]
    set c [interp create -safe]
    set child $c
    # template procs (read at call time, so procs added to the template later are there too)
    $c eval {namespace eval ox {}}
    foreach p [info procs ::ox::*] {
        set n [namespace tail $p]
        if {$n in {finish}} continue
        interp alias $c ::ox::$n {} $p
    }
    interp alias $c ::ox::begin {} ox::sandbox::begin_
    # the template's numbers, readable (a copy: changing them changes nothing in the template)
    foreach v [info vars ::ox::*] {
        if {![array exists $v] && [info exists $v]} { $c eval [list set ::ox::[namespace tail $v] [set $v]] }
    }
    variable magic
    foreach m $magic { interp alias $c $m {} ox::sandbox::magic_ $m }
    interp alias $c property {} ox::sandbox::property_
    interp alias $c select   {} ox::sandbox::select_
    interp alias $c load     {} ox::sandbox::load_
    interp alias $c file     {} ox::sandbox::file_
    interp alias $c source   {} ox::sandbox::source_
    interp alias $c puts     {} ox::sandbox::puts_
    variable refused
    foreach r $refused {
        catch {$c eval [list rename $r {}]}
        interp alias $c $r {} ox::sandbox::refuse $r
    }
    interp limit $c command -value $cmds
    interp limit $c time -seconds [expr {[::tcl::clock::seconds] + $secs}] -granularity 1
    set code [catch {
        $c eval [list info script $script]
        source_ $script
    } err opts]
    set ec [expr {[dict exists $opts -errorcode] ? [dict get $opts -errorcode] : ""}]
    catch {interp delete $c}
    set child ""
    if {$code && ([lrange $ec 0 2] eq {TCL LIMIT TIME} || [string match "time limit exceeded*" $err])} {
        return "script still running after $secs s (time limit; an endless loop?)"
    }
    if {$code && ([lrange $ec 0 2] eq {TCL LIMIT COMMAND} || [string match "command count limit exceeded*" $err])} {
        return "script ran more than $cmds commands (command limit; an endless loop?)"
    }
    if {[llength $refusals]} { return [lindex $refusals 0] }
    if {$code} {
        set msg [lindex [split $err \n] 0]
        return [expr {$msg eq "" ? "error without a message" : $msg}]
    }
    return ""
}
