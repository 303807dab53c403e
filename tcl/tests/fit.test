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

test high_pass-1.1 {16.5 kOhm passband with its corner at 1.8 kHz} -body {
    set tau [expr {1.0 / (2.0 * $pi * 1.8e3)}]
    lassign [response [list 0.0 [expr {16.5e3 * $tau}]] [list 1.0 $tau] 1.0 1e6] freqs reals imags
    lassign [fit::high_pass $freqs $reals $imags 10.0 1e5] gain f_hp
    list [near $gain 16.5e3 1e-6] [near $f_hp 1.8e3 1e-6]
} -result {ok ok}

test high_pass-1.2 {finite DC gain and a second pole move the corner only a little} -body {
    set w_hp [expr {2.0 * $pi * 1.8e3}]
    set w_z [expr {2.0 * $pi * 0.5}]
    set w_2 [expr {2.0 * $pi * 200e3}]
    set numerator [list [expr {16.5e3 * $w_z / $w_hp}] [expr {16.5e3 / $w_hp}]]
    set denominator [list 1.0 [expr {1.0 / $w_hp + 1.0 / $w_2}] [expr {1.0 / ($w_hp * $w_2)}]]
    lassign [response $numerator $denominator 1.0 1e6] freqs reals imags
    near [lindex [fit::high_pass $freqs $reals $imags 10.0 1e5] 1] 1.8e3 0.05
} -result ok

test high_pass-1.3 {no samples} -body {
    fit::high_pass {} {} {} 10.0 1e5
} -returnCodes error -match glob -result {0 samples from 10.0 to 1e5 Hz*}

test high_pass-1.4 {garbled samples} -body {
    fit::high_pass {100 1000 10000} {0.5 {} 1.0} {0.5 0.5 0.1} 10.0 1e5
} -returnCodes error -match glob -result {reals has a bad value*}

test high_pass-1.5 {a low-pass is refused} -body {
    lassign [response {1.0} [list 1.0 [expr {1.0 / (2.0 * $pi * 1.8e3)}]] 1.0 1e6] freqs reals imags
    fit::high_pass $freqs $reals $imags 10.0 1e5
} -returnCodes error -match glob -result {the samples are no high-pass*}

# Impedance of C_T across R_H in series with R_V || C_V
proc input_node {c_t r_h r_v c_v} {
    set tau_v [expr {$r_v * $c_v}]
    set r_dc [expr {$r_h + $r_v}]
    return [list [list $r_dc [expr {$r_h * $tau_v}]] \
        [list 1.0 [expr {$tau_v + $c_t * $r_dc}] [expr {$c_t * $r_h * $tau_v}]]]
}

test input_section-1.1 {15 kOhm into V_B's node, 1.7 kOhm with 10 pF, 0.62 pF at IN} -body {
    lassign [response {*}[input_node 0.62e-12 15e3 1.7e3 10e-12] 1e5 1e9] freqs reals imags
    lassign [fit::input_section $freqs $reals $imags 1e6 60e6] c_t r_h r_v c_v
    list [near $c_t 0.62e-12 1e-6] [near $r_h 15e3 1e-6] [near $r_v 1.7e3 1e-6] [near $c_v 10e-12 1e-6]
} -result {ok ok ok ok}

test input_section-1.2 {a plain input pole leaves V_B's node undetermined} -body {
    lassign [response {16.6e3} {1.0 3.652e-8} 1e5 1e9] freqs reals imags
    fit::input_section $freqs $reals $imags 1e6 60e6
} -returnCodes error -match glob -result {singular system*}

test input_section-1.3 {a resistance that rises with frequency is refused} -body {
    lassign [response {*}[input_node 0.62e-12 17e3 -1e3 10e-12] 1e5 1e9] freqs reals imags
    fit::input_section $freqs $reals $imags 1e6 60e6
} -returnCodes error -match glob -result {the samples are no input section*}

::tcltest::cleanupTests
