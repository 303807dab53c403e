# Step source loop margin: bench/step_loop.sp on a cut copy of the run's own step_source

set root [file normalize [file join [file dirname [info script]] ..]]

proc need_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set: run this bench through signoff"
    }
    return $::env($name)
}

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

set rundir [need_env SIGNOFF_DIR]
set header [need_env SIGNOFF_HEADER]
set netlist [need_env SIGNOFF_NETLIST]

# step_source from the supplied netlist, continuation lines joined
set cell {}
set inside 0
foreach line [split [string map {"\n+" " "} [slurp $netlist]] \n] {
    if {[regexp -nocase {^\s*\.subckt\s+step_source\s} $line]} { set inside 1 }
    if {$inside} { lappend cell $line }
    if {$inside && [regexp -nocase {^\s*\.ends} $line]} { break }
}
if {![llength $cell] || ![regexp -nocase {^\s*\.ends} [lindex $cell end]]} {
    error "no complete step_source subcircuit in $netlist"
}

# The cut goes into the gate wire of the one NMOS that FB drives (MIA).
set cut {}
set found 0
foreach line $cell {
    set words [regexp -all -inline {\S+} $line]
    if {[regexp -nocase {^\.subckt$} [lindex $words 0]]} {
        lset words 1 step_source_cut
        lappend words FB FBG
    } elseif {[llength $words] > 5 && [string match -nocase x* [lindex $words 0]]
              && [string equal -nocase [lindex $words 2] FB]
              && [string match -nocase *nmos* [lindex $words 5]]} {
        lset words 2 FBG
        incr found
    }
    lappend cut [join $words]
}
if {$found != 1} {
    error "step_source has $found NMOS gates on FB, expected exactly one"
}

# Run deck: the bench's title, the run's models and cells, the cut copy, the bench
set bench [split [slurp [file join $root bench step_loop.sp]] \n]
set deck [file join $rundir step_loop.sp]
set handle [open $deck w]
puts $handle [lindex $bench 0]
puts $handle ".include $header"
puts $handle ".include $netlist"
puts $handle ".include $root/bench/photodiode.spice"
puts $handle [join $cut \n]
puts $handle [join [lrange $bench 1 end] \n]
close $handle

set log [file join $rundir step_loop.log]
if {[catch {exec sh -c "cd '$rundir' && exec ngspice -b '$deck'" >& $log}]} {
    error "ngspice failed: see $log"
}
set output [slurp $log]
foreach line [split $output \n] {
    if {[regexp {^\s*(Error|ERROR|Fatal)\y|Timestep too small|simulation\(s\) aborted|no such vector|failed} $line]} {
        error "ngspice: [string trim $line]"
    }
}

# Pass on every figure the deck printed, and the missing crossings as a failure
foreach line [split $output \n] {
    if {[regexp {^(\w+) = (\S+)$} $line -> name number] && [string is double -strict $number]} {
        puts "$name = $number"
    } elseif {[string match "no unity-gain crossing*" $line]} {
        puts $line
    }
}
