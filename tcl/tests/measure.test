# Tests of the measurement library
package require tcltest 2.5
namespace import ::tcltest::test

set here [file dirname [file normalize [info script]]]
source [file join $here .. measure.tcl]
set cases [file normalize [file join $here .. .. tests cases]]
set pi [expr {acos(-1.0)}]

# Helpers

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "got $value, expected $expected within $tolerance"
}

proc log_sweep {start stop per_decade} {
    set points [expr {int(round(log10($stop / $start) * $per_decade))}]
    set freqs {}
    for {set i 0} {$i <= $points} {incr i} {
        lappend freqs [expr {$start * 10.0 ** (double($i) / $per_decade)}]
    }
    return $freqs
}

# One pole, gain a0 and pole fp
proc one_pole {freqs a0 fp} {
    set mags {}
    foreach f $freqs {
        lappend mags [expr {$a0 / hypot(1.0, $f / $fp)}]
    }
    return $mags
}

# Loop gain a0 over poles at each of poles, as magnitude and phase in degrees
proc loop_gain {freqs a0 poles} {
    set mags {}
    set phases {}
    foreach f $freqs {
        set mag $a0
        set phase 0.0
        foreach pole $poles {
            set mag [expr {$mag / hypot(1.0, $f / $pole)}]
            set phase [expr {$phase - atan($f / $pole) * 180.0 / acos(-1.0)}]
        }
        lappend mags $mag
        lappend phases $phase
    }
    return [list $mags $phases]
}

# Root of an increasing or decreasing function by bisection
proc bisect {function low high} {
    set f_low [{*}$function $low]
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        set f_middle [{*}$function $middle]
        if {($f_middle < 0) == ($f_low < 0)} {
            set low $middle
            set f_low $f_middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

# read_columns

test read_columns-1.1 {wrdata pairs from an ngspice AC run} -body {
    set columns [measure::read_columns [file join $cases measure_rc_ac.txt]]
    list [llength $columns] [llength [lindex $columns 0]] \
        [expr {[lindex $columns 0] eq [lindex $columns 2]}] [lindex $columns 0 0] \
        [lindex $columns 1 end]
} -result {4 251 1 1000.0 0.00159154742}

test read_columns-1.2 {missing file} -body {
    measure::read_columns [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {cannot read *}

test read_columns-1.3 {ragged table} -body {
    measure::read_columns [file join $cases measure_ragged.txt]
} -returnCodes error -match glob -result {*line 2 has 3 columns, expected 2}

test read_columns-1.4 {nan token} -body {
    measure::read_columns [file join $cases measure_garbled.txt]
} -returnCodes error -match glob -result {*line 2 has a bad value at index 1: 'nan'}

test read_columns-1.5 {header line} -body {
    measure::read_columns [file join $cases measure_header.txt]
} -returnCodes error -match glob -result {*line 1 has a bad value*}

test read_columns-1.6 {blank file} -body {
    measure::read_columns [file join $cases measure_empty.txt]
} -returnCodes error -match glob -result {*holds no data}

# gain_db_at

test gain_db_at-1.1 {one pole of 40 dB between sweep points} -body {
    set freqs [log_sweep 1e5 1e9 50]
    set f 1.03e7
    set expected [expr {20.0 * log10(100.0 / hypot(1.0, $f / 1e7))}]
    near [measure::gain_db_at $freqs [one_pole $freqs 100.0 1e7] $f] $expected 0.005
} -result ok

test gain_db_at-1.2 {power law is exact in log frequency} -body {
    measure::gain_db_at {1e6 1e8} {1.0 0.01} 1e7
} -result -20.0

test gain_db_at-1.3 {frequency above the sweep} -body {
    measure::gain_db_at {1e6 1e7 1e8} {1 1 1} 2e8
} -returnCodes error -match glob -result {f 2e+08 lies outside the data*}

test gain_db_at-1.4 {lists of unequal length} -body {
    measure::gain_db_at {1e6 1e7 1e8} {1 1} 2e6
} -returnCodes error -match glob -result {*differ in length*}

test gain_db_at-1.5 {zero magnitude} -body {
    measure::gain_db_at {1e6 1e7 1e8} {1 0 1} 2e6
} -returnCodes error -match glob -result {mags must be positive*}

test gain_db_at-1.6 {garbled frequency} -body {
    measure::gain_db_at {1e6 1e7 1e8} {1 1 1} 2e6x
} -returnCodes error -match glob -result {f is not a finite number*}

# flatness_db

test flatness_db-1.1 {dip larger than the bump} -body {
    set freqs {1e4 1e5 1e6 1e7 1e8}
    set mags [list 1.0 1.0 [expr {10 ** (0.5 / 20)}] [expr {10 ** (-0.8 / 20)}] 1.0]
    near [measure::flatness_db $freqs $mags 1e5 1e5 5e7] 0.8 1e-9
} -result ok

test flatness_db-1.2 {bump larger than the dip} -body {
    set freqs {1e4 1e5 1e6 1e7 1e8}
    set mags [list 1.0 1.0 [expr {10 ** (0.9 / 20)}] [expr {10 ** (-0.3 / 20)}] 1.0]
    near [measure::flatness_db $freqs $mags 1e5 1e5 5e7] 0.9 1e-9
} -result ok

test flatness_db-1.3 {upper band edge interpolated inside a segment} -body {
    set mags [list 1.0 1.0 1.0 [expr {10 ** (-2.0 / 20)}]]
    near [measure::flatness_db {1e3 1e4 1e5 1e6} $mags 1e3 1e3 [expr {sqrt(1e11)}]] 1.0 1e-9
} -result ok

test flatness_db-1.4 {lower band edge interpolated inside a segment} -body {
    set mags [list [expr {10 ** (-2.0 / 20)}] 1.0 1.0 1.0]
    near [measure::flatness_db {1e3 1e4 1e5 1e6} $mags 1e5 [expr {sqrt(1e7)}] 1e6] 1.0 1e-9
} -result ok

test flatness_db-1.5 {reference away from the band} -body {
    set mags [list 2.0 1.0 1.0 1.0]
    near [measure::flatness_db {1e3 1e4 1e5 1e6} $mags 1e3 1e4 1e6] [expr {20 * log10(2.0)}] 1e-9
} -result ok

test flatness_db-1.6 {band beyond the sweep} -body {
    measure::flatness_db {1e3 1e4 1e5 1e6} {1 1 1 1} 1e3 1e4 2e6
} -returnCodes error -match glob -result {f_hi 2e+06 lies outside the data*}

test flatness_db-1.7 {empty band} -body {
    measure::flatness_db {1e3 1e4 1e5 1e6} {1 1 1 1} 1e3 1e5 1e4
} -returnCodes error -match glob -result {band * is empty}

# bandwidth

test bandwidth-1.1 {RC low-pass from ngspice} -body {
    set columns [measure::read_columns [file join $cases measure_rc_ac.txt]]
    set pole [expr {1.0 / (2.0 * $pi * 1e3 * 1e-9)}]
    set expected [expr {$pole * sqrt(10 ** 0.3 - 1.0)}]
    near [measure::bandwidth [lindex $columns 0] [lindex $columns 1] 1e3] $expected \
        [expr {2e-4 * $expected}]
} -result ok

test bandwidth-1.2 {one pole at 80 MHz, reference at 1 MHz} -body {
    set freqs [log_sweep 1e6 1e9 50]
    set ratio [expr {1e6 / 80e6}]
    set expected [expr {80e6 * sqrt((1.0 + $ratio ** 2) * 10 ** 0.3 - 1.0)}]
    near [measure::bandwidth $freqs [one_pole $freqs 1e4 80e6] 1e6] $expected \
        [expr {1e-3 * $expected}]
} -result ok

proc peaking {f} {
    # Second order, Q = 1.5 and f0 = 10 MHz, less its value 3 dB under DC
    set x [expr {$f / 1e7}]
    expr {20.0 * log10(1.0 / hypot(1.0 - $x * $x, $x / 1.5)) + 3.0}
}

test bandwidth-1.3 {peaking before the roll-off} -body {
    set freqs [log_sweep 1e5 1e9 100]
    set mags {}
    foreach f $freqs {
        lappend mags [expr {10 ** (([peaking $f] - 3.0) / 20.0)}]
    }
    set expected [bisect peaking 1.2e7 1e9]
    near [measure::bandwidth $freqs $mags 1e5] $expected [expr {2e-3 * $expected}]
} -result ok

test bandwidth-1.4 {sweep ends before the roll-off} -body {
    set freqs [log_sweep 1e6 1e8 20]
    measure::bandwidth $freqs [one_pole $freqs 1.0 1e9] 1e6
} -returnCodes error -match glob -result {gain stays within 3 dB*}

# thd_db

proc distorted_sine {f0 periods second third} {
    # Non-uniform steps, with a badly distorted first two periods before the window
    set pi [expr {acos(-1.0)}]
    set base [expr {1.0 / $f0 / 200.0}]
    set times {}
    set values {}
    set t 0.0
    set n 0
    while {$t < $periods / $f0} {
        set phase [expr {2.0 * $pi * $f0 * $t}]
        set h2 [expr {$t < 1.5 / $f0 ? 0.3 : $second}]
        lappend times $t
        lappend values [expr {0.3 + sin($phase) + $h2 * sin(2.0 * $phase + 0.4)
                              + $third * sin(3.0 * $phase - 1.1)}]
        set t [expr {$t + $base * (($n % 3) == 0 ? 0.7 : 1.15)}]
        incr n
    }
    # End exactly on a period boundary
    lappend times [expr {double($periods) / $f0}]
    lappend values [expr {0.3 + sin(0.4) * $second + sin(-1.1) * $third}]
    return [list $times $values]
}

test thd_db-1.1 {2 % second and 1 % third harmonic} -body {
    lassign [distorted_sine 10e6 12 0.02 0.01] times values
    near [measure::thd_db $times $values 10e6 10 5] [expr {20 * log10(sqrt(0.0005))}] 0.05
} -result ok

test thd_db-1.2 {only the second harmonic counted} -body {
    lassign [distorted_sine 10e6 12 0.02 0.01] times values
    near [measure::thd_db $times $values 10e6 10 2] [expr {20 * log10(0.02)}] 0.05
} -result ok

test thd_db-1.3 {window reaches into the distorted start} -body {
    lassign [distorted_sine 10e6 12 0.02 0.01] times values
    set thd [measure::thd_db $times $values 10e6 12 5]
    expr {$thd > -30.0}
} -result 1

test thd_db-1.4 {more periods than the data} -body {
    lassign [distorted_sine 10e6 12 0.02 0.01] times values
    measure::thd_db $times $values 10e6 13 5
} -returnCodes error -match glob -result {13 periods * need data from *}

test thd_db-1.5 {periods not an integer} -body {
    lassign [distorted_sine 10e6 12 0.02 0.01] times values
    measure::thd_db $times $values 10e6 2.5 5
} -returnCodes error -match glob -result {periods must be a positive integer*}

# integrate_noise

test integrate_noise-1.1 {white 1 pA/rtHz from 1 to 81 MHz} -body {
    set freqs {1e5 1e6 1e7 5e7 1e8}
    near [measure::integrate_noise $freqs {1e-12 1e-12 1e-12 1e-12 1e-12} 1e6 81e6] 8.944e-9 1e-12
} -result ok

test integrate_noise-1.2 {density rising with f on sparse points} -body {
    set freqs {1e6 2e6 5e6 1e7}
    set density {}
    foreach f $freqs {
        lappend density [expr {1e-12 * $f / 1e6}]
    }
    set expected [expr {sqrt(1e-24 / 1e12 * (8e6 ** 3 - 1.5e6 ** 3) / 3.0)}]
    near [measure::integrate_noise $freqs $density 1.5e6 8e6] $expected [expr {1e-9 * $expected}]
} -result ok

test integrate_noise-1.3 {flicker noise, density squared falling as 1/f} -body {
    set freqs {1e3 1e5 1e7}
    set density {}
    foreach f $freqs {
        lappend density [expr {1e-9 / sqrt($f)}]
    }
    set expected [expr {1e-9 * sqrt(log(5e6 / 2e3))}]
    near [measure::integrate_noise $freqs $density 2e3 5e6] $expected [expr {1e-9 * $expected}]
} -result ok

test integrate_noise-1.4 {band beyond the data} -body {
    measure::integrate_noise {1e6 1e7 1e8} {1e-12 1e-12 1e-12} 1e6 2e8
} -returnCodes error -match glob -result {f2 2e+08 lies outside the data*}

test integrate_noise-1.5 {zero density} -body {
    measure::integrate_noise {1e6 1e7 1e8} {1e-12 0 1e-12} 1e6 1e8
} -returnCodes error -match glob -result {density must be positive*}

# referred_noise

# White input noise d through a gain of a0 with a pole at fp: the output integrates to
# a0 d sqrt(fp (atan(f2 / fp) - atan(f1 / fp))), and the gain at 1 MHz is a0 within 0.1 %.
proc amplified_noise {d a0 fp} {
    set freqs [log_sweep 1e4 1e10 40]
    set gains [one_pole $freqs $a0 $fp]
    set onoise [lmap gain $gains { expr {$gain * $d} }]
    set inoise [lmap gain $gains { expr {$d} }]
    return [list $freqs $onoise $inoise]
}

test referred_noise-1.1 {white 7 nV/rtHz over a 20 MHz pole, 100 kHz to 1 GHz} -body {
    lassign [amplified_noise 7e-9 85.0 20e6] freqs onoise inoise
    set expected [expr {7e-9 * sqrt(20e6 * (atan(1e9 / 20e6) - atan(1e5 / 20e6)))
                        * hypot(1.0, 1e6 / 20e6)}]
    near [measure::referred_noise $freqs $onoise $inoise 1e5 1e9 1e6] $expected [expr {0.01 * $expected}]
} -result ok

test referred_noise-1.2 {the gain does not enter} -body {
    lassign [amplified_noise 7e-9 85.0 20e6] freqs onoise inoise
    set low [measure::referred_noise $freqs $onoise $inoise 1e5 1e9 1e6]
    lassign [amplified_noise 7e-9 20.0 20e6] freqs onoise inoise
    near [measure::referred_noise $freqs $onoise $inoise 1e5 1e9 1e6] $low [expr {1e-6 * $low}]
} -result ok

test referred_noise-1.3 {half the band gives 1/sqrt(2) of the noise} -body {
    lassign [amplified_noise 7e-9 85.0 20e6] freqs onoise inoise
    set wide [measure::referred_noise $freqs $onoise $inoise 1e5 1e9 1e6]
    lassign [amplified_noise 7e-9 85.0 10e6] freqs onoise inoise
    near [expr {[measure::referred_noise $freqs $onoise $inoise 1e5 1e9 1e6] / $wide}] \
        [expr {1.0 / sqrt(2.0)}] 0.01
} -result ok

test referred_noise-1.4 {spectra of unequal length} -body {
    lassign [amplified_noise 7e-9 85.0 20e6] freqs onoise inoise
    measure::referred_noise $freqs $onoise [lrange $inoise 1 end] 1e5 1e9 1e6
} -returnCodes error -match glob -result {*differ in length*}

test referred_noise-1.5 {zero input noise} -body {
    lassign [amplified_noise 7e-9 85.0 20e6] freqs onoise inoise
    measure::referred_noise $freqs $onoise [lreplace $inoise 3 3 0] 1e5 1e9 1e6
} -returnCodes error -match glob -result {inoise must be positive*}

test referred_noise-1.6 {reference outside the data} -body {
    lassign [amplified_noise 7e-9 85.0 20e6] freqs onoise inoise
    measure::referred_noise $freqs $onoise $inoise 1e5 1e9 1e3
} -returnCodes error -match glob -result {f_ref 1000 lies outside the data*}

test referred_noise-1.7 {garbled output noise} -body {
    lassign [amplified_noise 7e-9 85.0 20e6] freqs onoise inoise
    measure::referred_noise $freqs [lreplace $onoise 5 5 nan] $inoise 1e5 1e9 1e6
} -returnCodes error -match glob -result {density has a bad value at index 5*}

# crossing

set wave_times {0 1 2 3 4 5 6}
set wave_values {0 2 0 2 0 2 0}

test crossing-1.1 {first rise} -body {
    measure::crossing $wave_times $wave_values 0.5 rise
} -result 0.25

test crossing-1.2 {first fall} -body {
    measure::crossing $wave_times $wave_values 0.5 fall
} -result 1.75

test crossing-1.3 {rise after a given time} -body {
    measure::crossing $wave_times $wave_values 0.5 rise 0.3
} -result 2.25

test crossing-1.4 {fall after a given time} -body {
    measure::crossing $wave_times $wave_values 0.5 fall 2
} -result 3.75

test crossing-1.5 {no crossing after the given time} -body {
    measure::crossing $wave_times $wave_values 0.5 rise 5
} -returnCodes error -match glob -result {no rise crossing of 0.5 after 5*}

test crossing-1.6 {unknown edge} -body {
    measure::crossing $wave_times $wave_values 0.5 up
} -returnCodes error -match glob -result {edge must be rise or fall*}

test crossing-1.7 {times not increasing} -body {
    measure::crossing {0 1 1 2} {0 1 2 3} 0.5 rise
} -returnCodes error -match glob -result {times does not increase at index 2}

# cal_time

set cal_times {0 50e-9 100e-9 200e-9 5000e-9 5100e-9 6000e-9}
set cal_reset {0 0 0 1.2 1.2 1.2 1.2}

test cal_time-1.1 {done high at power-up is ignored} -body {
    near [measure::cal_time $cal_times $cal_reset {1.2 0 0 0 0 1.2 1.2} 0.6] 4.9e-6 1e-15
} -result ok

test cal_time-1.2 {done never rises} -body {
    measure::cal_time $cal_times $cal_reset {1.2 0 0 0 0 0 0} 0.6
} -returnCodes error -match glob -result {no rise crossing*}

# settle_time

test settle_time-1.1 {first-order step to 1 %} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 2000} {incr i} {
        set t [expr {$i * 10e-9}]
        lappend times $t
        lappend values [expr {1.0 - exp(-$t / 1e-6)}]
    }
    set final [lindex $values end]
    set expected [expr {-1e-6 * log(0.01 * $final + exp(-20.0))}]
    near [measure::settle_time $times $values 0.01] $expected 1e-9
} -result ok

test settle_time-1.2 {ringing, last exit from the band} -body {
    near [measure::settle_time {0 1 2 3 4 5} {0 1.2 0.95 1.03 0.999 1.0} 0.02] \
        [expr {3.0 + 0.01 / 0.031}] 1e-12
} -result ok

test settle_time-1.3 {negative final value} -body {
    near [measure::settle_time {0 1 2 3 4 5} {0 -1.2 -0.95 -1.03 -0.999 -1.0} 0.02] \
        [expr {3.0 + 0.01 / 0.031}] 1e-12
} -result ok

test settle_time-1.4 {signal already settled} -body {
    measure::settle_time {0 1 2} {1.0 1.001 1.0} 0.02
} -returnCodes error -match glob -result {signal never leaves the band*}

test settle_time-1.5 {garbled value} -body {
    measure::settle_time {0 1 2} {0 1.0 abc} 0.02
} -returnCodes error -match glob -result {values has a bad value at index 2*}

# phase_margin

proc two_pole_excess {f} {
    # |L| - 1 for 1000 over poles at 1 kHz and 1 MHz
    expr {1000.0 / hypot(1.0, $f / 1e3) / hypot(1.0, $f / 1e6) - 1.0}
}

test phase_margin-1.1 {two-pole loop} -body {
    set freqs [log_sweep 10.0 1e9 40]
    lassign [loop_gain $freqs 1000.0 {1e3 1e6}] mags phases
    set crossover [bisect two_pole_excess 1e4 1e8]
    set expected [expr {180.0 - (atan($crossover / 1e3) + atan($crossover / 1e6)) * 180.0 / $pi}]
    near [measure::phase_margin $freqs $mags $phases] $expected 0.2
} -result ok

test phase_margin-1.2 {three poles with wrapped phase, negative margin} -body {
    set freqs [log_sweep 1e3 1e9 40]
    lassign [loop_gain $freqs 10.0 {1e6 1e6 1e6}] mags phases
    set wrapped {}
    foreach phase $phases {
        lappend wrapped [expr {$phase < -180.0 ? $phase + 360.0 : $phase}]
    }
    set x [expr {sqrt(10.0 ** (2.0 / 3.0) - 1.0)}]
    set expected [expr {180.0 - 3.0 * atan($x) * 180.0 / $pi}]
    near [measure::phase_margin $freqs $mags $wrapped] $expected 0.3
} -result ok

test phase_margin-1.3 {loop gain below 1 everywhere} -body {
    set freqs [log_sweep 1e3 1e9 10]
    lassign [loop_gain $freqs 0.5 {1e6 1e7}] mags phases
    measure::phase_margin $freqs $mags $phases
} -returnCodes error -match glob -result {loop gain never falls through 1*}

test phase_margin-1.4 {phase list too short} -body {
    measure::phase_margin {1e3 1e4 1e5} {10 1 0.1} {0 -90}
} -returnCodes error -match glob -result {*differ in length*}

# mean_signed_error

test mean_signed_error-1.1 {below and above the flattest code} -body {
    near [measure::mean_signed_error {3 5 27 26} {4 5 27 27}] -0.5 1e-12
} -result ok

test mean_signed_error-1.2 {one code above, sign kept} -body {
    near [measure::mean_signed_error {8 30} {7 29}] 1.0 1e-12
} -result ok

test mean_signed_error-1.3 {codes and flattest codes swapped give the opposite sign} -body {
    near [measure::mean_signed_error {4 5 27 27} {3 5 27 26}] 0.5 1e-12
} -result ok

test mean_signed_error-1.4 {lists of unequal length} -body {
    measure::mean_signed_error {3 4} {3}
} -returnCodes error -match glob -result {*differ in length*}

test mean_signed_error-1.5 {garbled code} -body {
    measure::mean_signed_error {3 x} {3 4}
} -returnCodes error -match glob -result {*bad value*}

test mean_signed_error-1.6 {empty input} -body {
    measure::mean_signed_error {} {}
} -returnCodes error -match glob -result {*at least 1 needed*}

test mean_signed_error-1.7 {a code that is not a whole number} -body {
    measure::mean_signed_error {3.5} {3}
} -returnCodes error -match glob -result {*whole numbers*}

# best_code

test best_code-1.1 {minimum in the middle} -body {
    measure::best_code {3 1 2}
} -result 1

test best_code-1.2 {minimum first} -body {
    measure::best_code {1 3 2}
} -result 0

test best_code-1.3 {minimum last} -body {
    measure::best_code {2 3 0.5}
} -result 2

test best_code-1.4 {tie goes to the lower index} -body {
    measure::best_code {2 0.7 0.7 1}
} -result 1

test best_code-1.5 {empty list} -body {
    measure::best_code {}
} -returnCodes error -match glob -result {values has 0 values*}

test best_code-1.6 {garbled value} -body {
    measure::best_code {0.4 0.3 x}
} -returnCodes error -match glob -result {values has a bad value at index 2*}

# coarse and fine code passes

test codes-1.1 {coarse pass covers both ends} -body {
    measure::coarse_codes 31
} -result {0 4 8 12 16 20 24 28 31}

test codes-1.2 {fine pass around an inner code skips codes already run} -body {
    measure::refine_codes 12 31 {0 4 8 12 16 20 24 28 31 13}
} -result {9 10 11 14 15}

test codes-1.3 {fine pass clipped at the top} -body {
    measure::refine_codes 31 31 {0 4 8 12 16 20 24 28 31}
} -result {29 30}

test codes-1.4 {fine pass clipped at the bottom} -body {
    measure::refine_codes 0 31 {0 4 8 12 16 20 24 28 31}
} -result {1 2 3}

test codes-1.5 {garbled code} -body {
    measure::refine_codes x 31 {}
} -returnCodes error -match glob -result {best*}

test codes-1.6 {the two passes find the minimum of a V-shaped curve, left and right of a coarse code} -body {
    set found {}
    foreach minimum {25 27} {
        set flat {}
        for {set code 0} {$code < 32} {incr code} {
            lappend flat [expr {$code < $minimum ? 0.40 * ($minimum - $code) : 0.45 * ($code - $minimum)}]
        }
        set run [measure::coarse_codes 31]
        set coarse [lmap code $run {lindex $flat $code}]
        set best [lindex $run [measure::best_code $coarse]]
        lappend run {*}[measure::refine_codes $best 31 $run]
        set run [lsort -integer $run]
        lappend found [lindex $run [measure::best_code [lmap code $run {lindex $flat $code}]]]
    }
    set found
} -result {25 27}

# code_shares and worst_case

# Flattest code 27: two calibrations two codes below, one two above, five one below, two one above
set calibrated {27 26 25 27 28 26 27 29 27 26 27 25 27 26 28 27 27 26 27 27}

test code_shares-1.1 {histogram and shares, the far codes lying unequally on both sides} -body {
    set shares [measure::code_shares $calibrated 27]
    list [dict get $shares calibrations] [dict get $shares histogram] \
        [near [dict get $shares off_by_one] 0.35 1e-12] [near [dict get $shares beyond_one] 0.15 1e-12]
} -result {20 {25 2 26 5 27 10 28 2 29 1} ok ok}

test code_shares-1.2 {the ends of the bank} -body {
    set shares [measure::code_shares {0 1 2 31} 0]
    list [dict get $shares histogram] [dict get $shares off_by_one] [dict get $shares beyond_one]
} -result {{0 1 1 1 2 1 31 1} 0.25 0.5}

test code_shares-1.3 {every calibration on the flattest code} -body {
    set shares [measure::code_shares [lrepeat 300 26] 26]
    list [dict get $shares histogram] [dict get $shares off_by_one] [dict get $shares beyond_one]
} -result {{26 300} 0.0 0.0}

test code_shares-1.4 {no calibration} -body {
    measure::code_shares {} 27
} -returnCodes error -result {no calibrated code}

test code_shares-1.5 {a garbled code} -body {
    measure::code_shares {27 26 2x 27} 27
} -returnCodes error -result {calibration 2 gave '2x', not a code of the bank}

test code_shares-1.6 {a code outside the bank} -body {
    measure::code_shares {27 32} 27
} -returnCodes error -result {calibration 1 gave '32', not a code of the bank}

test code_shares-1.7 {a missing flattest code} -body {
    measure::code_shares {27 26} {}
} -returnCodes error -result {flattest code '' is not a code of the bank}

test worst_case-1.1 {the larger share beyond one code wins in either order} -body {
    set low [dict create off_by_one 0.4 beyond_one 0.02]
    set high [dict create off_by_one 0.1 beyond_one 0.05]
    list [measure::worst_case [dict create a $low b $high]] [measure::worst_case [dict create b $high a $low]]
} -result {b b}

test worst_case-1.2 {equal shares beyond one code, the larger share off by one wins in either order} -body {
    set low [dict create off_by_one 0.1 beyond_one 0.05]
    set high [dict create off_by_one 0.3 beyond_one 0.05]
    list [measure::worst_case [dict create a $low b $high]] [measure::worst_case [dict create b $high a $low]]
} -result {b b}

test worst_case-1.3 {a case without its shares} -body {
    measure::worst_case [dict create a [dict create off_by_one 0.1 beyond_one 0.0] b [dict create off_by_one 0.2]]
} -returnCodes error -result {case b has no share beyond_one}

test worst_case-1.4 {no case} -body {
    measure::worst_case {}
} -returnCodes error -result {no case to compare}

# offset

test offset-1.1 {unsorted ramp} -body {
    near [measure::offset {30e-6 -10e-6 20e-6 0 10e-6} {1 0 1 0 1}] 5e-6 1e-15
} -result ok

test offset-1.2 {negative offset} -body {
    near [measure::offset {-40e-6 -30e-6 -20e-6 -10e-6} {0 0 1 1}] -25e-6 1e-15
} -result ok

test offset-1.3 {decision falls as the input rises} -body {
    measure::offset {0 1 2 3} {1 1 0 0}
} -returnCodes error -match glob -result {decisions change from 1 to 0*}

test offset-1.4 {noisy decisions} -body {
    measure::offset {0 1 2 3} {0 1 0 1}
} -returnCodes error -match glob -result {decisions change 3 times*}

test offset-1.5 {no change} -body {
    measure::offset {0 1 2 3} {0 0 0 0}
} -returnCodes error -match glob -result {decisions change 0 times*}

test offset-1.6 {decision not 0 or 1} -body {
    measure::offset {0 1 2 3} {0 0 2 1}
} -returnCodes error -match glob -result {decisions must be 0 or 1*}

test offset-1.7 {lists of unequal length} -body {
    measure::offset {0 1 2 3} {0 0 1}
} -returnCodes error -match glob -result {*differ in length*}


# sampled_noise

test sampled_noise-1.1 {white noise through an RC gives d^2 / (4 tau)} -body {
    set freqs [log_sweep 1 1e13 40]
    set density [lmap f $freqs {expr {10e-9}}]
    near [measure::sampled_noise $freqs $density 5e-9 1 1e13] [expr {10e-9 / sqrt(4 * 5e-9)}] 2e-6
} -result ok

test sampled_noise-1.2 {a ten times longer time constant gives a third of the noise} -body {
    set freqs [log_sweep 1 1e13 40]
    set density [lmap f $freqs {expr {10e-9}}]
    set short [measure::sampled_noise $freqs $density 5e-9 1 1e13]
    set long [measure::sampled_noise $freqs $density 50e-9 1 1e13]
    near [expr {$short / $long}] [expr {sqrt(10.0)}] 0.01
} -result ok

test sampled_noise-1.3 {negative time constant} -body {
    measure::sampled_noise {1 10} {1e-9 1e-9} -1e-9 1 10
} -returnCodes error -match glob -result {tau must be positive*}

test sampled_noise-1.4 {garbled density} -body {
    measure::sampled_noise {1 10} {1e-9 x} 1e-9 1 10
} -returnCodes error -match glob -result {density has a bad value*}

# held_noise

test held_noise-1.1 {one hold of white noise agrees with sampled_noise} -body {
    set freqs [log_sweep 1e3 1e10 40]
    set density [lmap f $freqs {expr {10e-9}}]
    set one [measure::held_noise $freqs $density {{0 1 5e-9}} 1e3 1e10 20000]
    near $one [measure::sampled_noise $freqs $density 5e-9 1e3 1e10] 1e-6
} -result ok

test held_noise-1.2 {two holds at the same time with opposite weights cancel} -body {
    set freqs [log_sweep 1e3 1e10 40]
    set density [lmap f $freqs {expr {10e-9}}]
    near [measure::held_noise $freqs $density {{100e-9 1 5e-9} {100e-9 -1 5e-9}} 1e3 1e10 2000] 0 1e-12
} -result ok

test held_noise-1.3 {the difference of two holds far apart in white noise has twice the variance} -body {
    set freqs [log_sweep 1e3 1e10 40]
    set density [lmap f $freqs {expr {10e-9}}]
    set one [measure::sampled_noise $freqs $density 5e-9 1e3 1e10]
    set two [measure::held_noise $freqs $density {{0 1 5e-9} {500e-9 -1 5e-9}} 1e3 1e10 200000]
    near [expr {$two / $one}] [expr {sqrt(2.0)}] 0.01
} -result ok

test held_noise-1.4 {slow noise cancels in a difference of close holds, either order} -body {
    set freqs [log_sweep 1e3 1e9 40]
    set density [lmap f $freqs {expr {$f < 1e5 ? 1e-6 : 1e-12}}]
    set apart [measure::held_noise $freqs $density {{0 1 5e-9} {100e-9 -1 5e-9}} 1e3 1e9 100000]
    set swapped [measure::held_noise $freqs $density {{100e-9 -1 5e-9} {0 1 5e-9}} 1e3 1e9 100000]
    set alone [measure::held_noise $freqs $density {{0 1 5e-9}} 1e3 1e9 100000]
    list [expr {$apart < 0.1 * $alone}] [near $apart $swapped 1e-12]
} -result {1 ok}

test held_noise-1.5 {a hold without its time constant} -body {
    measure::held_noise {1 10} {1e-9 1e-9} {{0 1}} 1 10 10
} -returnCodes error -match glob -result {a hold is*}

test held_noise-1.6 {garbled density} -body {
    measure::held_noise {1 10} {1e-9 x} {{0 1 1e-9}} 1 10 10
} -returnCodes error -match glob -result {density has a bad value*}

# tone_amplitude

proc tone {amplitude f0 offset start stop step} {
    set times {}
    set values {}
    for {set t $start} {$t <= $stop + 1e-15} {set t [expr {$t + $step}]} {
        lappend times $t
        lappend values [expr {$offset + $amplitude * sin(2.0 * $::pi * $f0 * $t + 0.3)}]
    }
    return [list $times $values]
}

test tone_amplitude-1.1 {a 0.37 V tone on an offset, two sample steps} -body {
    set results {}
    foreach step {1e-10 2.5e-10} {
        lassign [tone 0.37 10e6 0.9 0 1.1e-6 $step] times values
        lappend results [near [measure::tone_amplitude $times $values 10e6 10] 0.37 1e-4]
    }
    set results
} -result {ok ok}

test tone_amplitude-1.2 {the amplitude, not the peak-to-peak swing} -body {
    lassign [tone 1.0 10e6 0.0 0 1.1e-6 1e-10] times values
    near [measure::tone_amplitude $times $values 10e6 10] 1.0 1e-3
} -result ok

test tone_amplitude-1.3 {a record shorter than the periods asked} -body {
    lassign [tone 1.0 10e6 0.0 0 0.5e-6 1e-10] times values
    measure::tone_amplitude $times $values 10e6 10
} -returnCodes error -match glob -result {10 periods of 10000000.0 Hz need data from*}

test tone_amplitude-1.4 {garbled values} -body {
    measure::tone_amplitude {0 1e-9 2e-9} {0.1 x 0.3} 10e6 1
} -returnCodes error -match glob -result {*bad value*}

# eye

# NRZ at levels 0 and amplitude, delayed by lag samples, with isi times the previous bit added
proc nrz {pattern per_ui amplitude lag isi} {
    set bits {}
    set samples {}
    set count [expr {[llength $pattern] * $per_ui}]
    for {set n 0} {$n < $count} {incr n} {
        lappend bits [lindex $pattern [expr {$n / $per_ui}]]
        set unit [expr {($n - $lag) / $per_ui}]
        set now [expr {$unit >= 0 ? [lindex $pattern $unit] : 0}]
        set before [expr {$unit >= 1 ? [lindex $pattern $unit-1] : 0}]
        lappend samples [expr {$amplitude * ($now + $isi * $before)}]
    }
    return [list $samples $bits]
}

set pattern {1 0 1 1 0 0 1 0 1 1 1 0 1 0 0 1 0 1 1 0}

test eye-1.1 {a clean NRZ record is open by its whole swing over one unit interval, any delay} -body {
    set results {}
    foreach lag {0 3 13} {
        lassign [nrz $pattern 8 0.4 $lag 0.0] samples bits
        set eye [measure::eye $samples $bits 8]
        lappend results [near [dict get $eye height] 0.4 1e-12] [dict get $eye width]
    }
    set results
} -result {ok 1.0 ok 1.0 ok 1.0}

test eye-1.2 {a quarter of the previous bit closes the eye from below by a quarter} -body {
    lassign [nrz $pattern 8 0.4 2 0.25] samples bits
    near [dict get [measure::eye $samples $bits 8] height] 0.3 1e-12
} -result ok

test eye-1.3 {the worst one and the worst zero are found in either order} -body {
    set results {}
    foreach order [list $pattern [lreverse $pattern]] {
        lassign [nrz $order 8 0.4 2 -0.25] samples bits
        lappend results [near [dict get [measure::eye $samples $bits 8] height] 0.3 1e-12]
    }
    set results
} -result {ok ok}

test eye-1.4 {a record of one level} -body {
    lassign [nrz [lrepeat 20 1] 8 0.4 0 0.0] samples bits
    measure::eye $samples $bits 8
} -returnCodes error -result {the record sends only one level}

test eye-1.5 {bits read as numbers from a file} -body {
    lassign [nrz $pattern 8 0.4 0 0.0] samples bits
    near [dict get [measure::eye $samples [lmap bit $bits {expr {double($bit)}}] 8] height] 0.4 1e-12
} -result ok

test eye-1.6 {a bit that is neither 0 nor 1} -body {
    lassign [nrz $pattern 8 0.4 0 0.0] samples bits
    measure::eye $samples [lreplace $bits 16 16 2] 8
} -returnCodes error -result {bit 2 is '2', not 0 or 1}

test eye-1.7 {bits and samples of different lengths} -body {
    lassign [nrz $pattern 8 0.4 0 0.0] samples bits
    measure::eye $samples [lrange $bits 1 end] 8
} -returnCodes error -match glob -result {*differ in length*}

::tcltest::cleanupTests
