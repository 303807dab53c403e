# Tests of the rational fits behind the channel model's parameters
package require tcltest 2.5
namespace import ::tcltest::test

set here [file dirname [file normalize [info script]]]
source [file join $here .. fit.tcl]
set pi [expr {acos(-1.0)}]

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "got $value, expected $expected within [expr {$tolerance * 100}] %"
}

# Samples of N(jw)/D(jw) at 40 points a decade
proc response {numerator denominator start stop} {
    set freqs {}
    set reals {}
    set imags {}
    for {set k 0} {$start * 10.0 ** ($k / 40.0) <= $stop} {incr k} {
        set f [expr {$start * 10.0 ** ($k / 40.0)}]
        set w [expr {2.0 * $::pi * $f}]
        lassign [fit::polynomial $numerator $w] nre nim
        lassign [fit::polynomial $denominator $w] dre dim
        set norm [expr {$dre * $dre + $dim * $dim}]
        lappend freqs $f
        lappend reals [expr {($nre * $dre + $nim * $dim) / $norm}]
        lappend imags [expr {($nim * $dre - $nre * $dim) / $norm}]
    }
    return [list $freqs $reals $imags]
}

test solve-1.1 {a 3 by 3 system that needs a row swap} -body {
    lmap value [fit::solve {{0 2 1} {1 1 1} {2 1 3}} {5 4 7}] {near $value [expr {round($value)}] 1e-12}
} -result {ok ok ok}

test solve-1.3 {integer inputs are not divided as integers} -body {
    fit::solve {{2 1} {1 3}} {1 2}
} -result {0.2 0.6}

test solve-1.2 {a singular system} -body {
    fit::solve {{1 2} {2 4}} {1 2}
} -returnCodes error -match glob -result {singular system*}

test rational-1.1 {an input pole: 16.6 kOhm with 2.2 pF} -body {
    lassign [response {16.6e3} {1.0 3.652e-8} 1e5 1e9] freqs reals imags
    lassign [fit::rational $freqs $reals $imags 0 1 1e6 60e6] numerator denominator
    list [near [lindex $numerator 0] 16.6e3 1e-6] [near [lindex $denominator 1] 3.652e-8 1e-6]
} -result {ok ok}

test rational-1.2 {a lead-lag with a second pole, negative gain} -body {
    set tz 30e-9
    set numerator [list -0.2 [expr {-0.2 * $tz}]]
    set denominator [list 1.0 [expr {1e-9 + $tz / 60.0}] [expr {1e-9 * $tz / 60.0}]]
    lassign [response $numerator $denominator 1e5 1e9] freqs reals imags
    lassign [fit::rational $freqs $reals $imags 1 2 1e6 300e6] fitted_n fitted_d
    list [near [lindex $fitted_n 0] -0.2 1e-6] \
        [near [expr {[lindex $fitted_n 1] / [lindex $fitted_n 0]}] $tz 1e-6] \
        [near [lindex $fitted_d 1] [lindex $denominator 1] 1e-6] \
        [near [lindex $fitted_d 2] [lindex $denominator 2] 1e-5]
} -result {ok ok ok ok}

test rational-1.3 {too few samples in the band} -body {
    lassign [response {1.0} {1.0 1e-9} 1e5 1e9] freqs reals imags
    fit::rational $freqs $reals $imags 1 2 1e6 1.1e6
} -returnCodes error -match glob -result {* samples from 1e6 to 1.1e6 Hz for 4 unknowns}

test rational-1.4 {garbled samples} -body {
    fit::rational {1e6 2e6 3e6} {1.0 nan? 1.0} {0 0 0} 0 1 1e5 1e7
} -returnCodes error -match glob -result {reals has a bad value*}

test time_constants-1.1 {two real poles come back longest first} -body {
    lassign [fit::time_constants [expr {30e-9 + 1e-9}] [expr {30e-9 * 1e-9}]] longer shorter
    list [near $longer 30e-9 1e-9] [near $shorter 1e-9 1e-9]
} -result {ok ok}

test time_constants-1.2 {complex poles are refused} -body {
    fit::time_constants 1e-9 1e-18
} -returnCodes error -match glob -result {*no two real poles*}

test magnitude-1.1 {a pole at its corner is 3 dB down} -body {
    near [fit::magnitude {2.0} [list 1.0 [expr {1.0 / (2.0 * $pi * 1e6)}]] 1e6] [expr {2.0 / sqrt(2.0)}] 1e-12
} -result ok

::tcltest::cleanupTests
