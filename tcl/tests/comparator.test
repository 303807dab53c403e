# Tests of the comparator bench's search, with an ideal comparator in place of the blocks
package require tcltest 2.5
namespace import ::tcltest::test

set here [file dirname [file normalize [info script]]]
set deck_path [file normalize [file join $here .. .. bench comparator.sp]]

# The bench deck with the sampler, preamplifier, latch and kit devices taken out. The bench's own
# includes (bench/, the levels) stay, with their paths made absolute for the test's folder. The
# ideal comparator takes the tail 200 ns into each trial and drives COMP from the expression given.
proc ideal_deck {comp} {
    set handle [open $::deck_path]
    set lines [split [read $handle] \n]
    close $handle
    set removed {xmb1 xmb2 xrb xcadc xsampler xpreamp xlatch xmln xmlp}
    set kept {}
    foreach line $lines {
        set first [string tolower [lindex [split [string trim $line]] 0]]
        if {$first eq ".include" && [string match bench/* [lindex $line 1]]} {
            lappend kept ".include [file join [file dirname $::deck_path] [file tail [lindex $line 1]]]"
            continue
        }
        if {$first eq ".include" || $first in $removed} {
            continue
        }
        if {[string match x* $first]} {
            error "the bench has an instance that the test does not replace: $line"
        }
        lappend kept $line
    }
    set ideal [join {
        ".param vdd=1.2"
        "vtake take 0 pulse(0 1 {t0+195n} 1n 1n 8n {period})"
        "btake 0 taken i = 1m*v(take)*(v(ntrial) - v(taken))"
        "ctake taken 0 1p"
        "rtake taken 0 1e12"
    } \n]
    append ideal "\nbcomp comp 0 v = $comp\n"
    return [join [linsert $kept 1 $ideal] \n]
}

# Runs the deck in a folder of its own; returns the signed offset in uV, or "none"
proc search {comp} {
    set folder [file join $::scratch comparator_[incr ::runs]]
    file mkdir $folder
    set path [file join $folder run.sp]
    set handle [open $path w]
    puts $handle [ideal_deck $comp]
    close $handle
    set output [exec sh -c "cd '$folder' && ngspice -b run.sp 2>&1"]
    file delete -force $folder
    set signed [regexp -line -inline {^offset_signed\s+(\S+)} $output]
    set unsigned [regexp -line -inline {^offset_uv\s*=\s*(\S+)} $output]
    if {![llength $signed] && ![llength $unsigned]} {
        return none
    }
    set value [expr {[lindex $signed 1] * 1e6}]
    if {abs(abs($value) - [lindex $unsigned 1]) > 1e-6} {
        error "offset_uv [lindex $unsigned 1] differs from offset_signed $value uV"
    }
    return [expr {round($value)}]
}

# COMP high when the tail is above the given offset
proc threshold {offset} {
    return "{vdd}*u(v(taken) - ($offset))"
}

set runs 0
set scratch [file join [file dirname [file dirname $here]] build tests]

test comparator-1.1 {offsets inside the range land within 10 uV, in the middle of a 20 uV step} -body {
    lmap offset {-287 -47 3 123 296} { search [threshold ${offset}u] }
} -result {-290 -50 10 130 290}

test comparator-1.2 {an offset beyond 300 uV prints no figure} -body {
    list [search [threshold 340u]] [search [threshold -305u]]
} -result {none none}

test comparator-1.3 {COMP halfway between the rails in one trial prints no figure} -body {
    search "{vdd}*(time > 3.85u && time < 3.9u ? 0.5 : u(v(taken) - 47u))"
} -result none

test comparator-1.4 {COMP that never leaves ground prints no figure} -body {
    search 0
} -result none

::tcltest::cleanupTests
