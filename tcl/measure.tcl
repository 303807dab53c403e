# Measurement procedures for the receiver benches
package require Tcl 8.6
package provide measure 1.0

namespace eval measure {
    namespace export read_columns gain_db_at flatness_db bandwidth thd_db \
        integrate_noise referred_noise crossing cal_time settle_time phase_margin best_code offset \
        code_shares worst_case mean_signed_error
}

# Input checks

proc measure::number {name value} {
    if {![string is double -strict $value] || [catch {expr {double($value)}} result]
            || $result == Inf || $result == -Inf} {
        error "$name is not a finite number: '$value'"
    }
    return $result
}

proc measure::numbers {name values {minimum 1}} {
    if {[catch {llength $values} count]} {
        error "$name is not a list"
    }
    if {$count < $minimum} {
        error "$name has $count values, at least $minimum needed"
    }
    set checked {}
    set index 0
    foreach value $values {
        if {[catch {number $name $value} result]} {
            error "$name has a bad value at index $index: '$value'"
        }
        lappend checked $result
        incr index
    }
    return $checked
}

proc measure::same_length {args} {
    set first [lindex $args 1]
    foreach {name values} $args {
        if {[llength $values] != [llength $first]} {
            error "[lindex $args 0] and $name differ in length\
                ([llength $first] and [llength $values])"
        }
    }
}

proc measure::increasing {name values} {
    set previous ""
    set index 0
    foreach value $values {
        if {$previous ne "" && $value <= $previous} {
            error "$name does not increase at index $index"
        }
        set previous $value
        incr index
    }
}

proc measure::positive {name values} {
    set index 0
    foreach value $values {
        if {$value <= 0} {
            error "$name must be positive, index $index is $value"
        }
        incr index
    }
    return $values
}

# Frequency sweeps, checked and turned to log frequency and dB
proc measure::sweep {freqs mags args} {
    set freqs [numbers freqs $freqs 2]
    set mags [numbers mags $mags 2]
    same_length freqs $freqs mags $mags
    positive freqs $freqs
    positive mags $mags
    increasing freqs $freqs
    foreach {name f} $args {
        covers $freqs [positive $name [number $name $f]] $name
    }
    set logs {}
    set gains {}
    foreach f $freqs m $mags {
        lappend logs [expr {log10($f)}]
        lappend gains [expr {20.0 * log10($m)}]
    }
    return [list $logs $gains]
}

proc measure::covers {xs x name} {
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error [format "%s %g lies outside the data (%g to %g)" $name $x [lindex $xs 0] [lindex $xs end]]
    }
}

# Index i with xs(i) <= x <= xs(i+1), by bisection
proc measure::segment {xs x what} {
    covers $xs $x $what
    set last [expr {[llength $xs] - 1}]
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc measure::interpolate {xs ys x what} {
    set i [segment $xs $x $what]
    set x0 [lindex $xs $i]
    set x1 [lindex $xs $i+1]
    set y0 [lindex $ys $i]
    set y1 [lindex $ys $i+1]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# First x above start where ys falls through level, linear within a segment
proc measure::falling_through {xs ys start level} {
    set i [segment $xs $start "start"]
    set x0 $start
    set y0 [interpolate $xs $ys $start "start"]
    set count [llength $xs]
    for {incr i} {$i < $count} {incr i} {
        set x1 [lindex $xs $i]
        set y1 [lindex $ys $i]
        if {$y0 >= $level && $y1 < $level} {
            return [expr {$x0 + ($x1 - $x0) * ($y0 - $level) / ($y0 - $y1)}]
        }
        set x0 $x1
        set y0 $y1
    }
    return ""
}

# Files from wrdata

proc measure::read_columns {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read $path: $channel"
    }
    set text [read $channel]
    close $channel

    set rows {}
    set width 0
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set tokens [regexp -all -inline {\S+} $line]
        if {[llength $tokens] == 0} {
            continue
        }
        if {$width == 0} {
            set width [llength $tokens]
        } elseif {[llength $tokens] != $width} {
            error "$path line $line_number has [llength $tokens] columns, expected $width"
        }
        if {[catch {numbers "$path line $line_number" $tokens} values]} {
            error $values
        }
        lappend rows $values
    }
    if {[llength $rows] == 0} {
        error "$path holds no data"
    }

    set columns {}
    for {set k 0} {$k < $width} {incr k} {
        set column {}
        foreach row $rows {
            lappend column [lindex $row $k]
        }
        lappend columns $column
    }
    return $columns
}

# Frequency response
# Gains are interpolated in dB, linearly in log frequency.

proc measure::gain_db_at {freqs mags f} {
    lassign [sweep $freqs $mags f $f] logs gains
    return [interpolate $logs $gains [expr {log10($f)}] "f"]
}

proc measure::flatness_db {freqs mags f_ref f_lo f_hi} {
    lassign [sweep $freqs $mags f_ref $f_ref f_lo $f_lo f_hi $f_hi] logs gains
    if {$f_lo >= $f_hi} {
        error "band $f_lo to $f_hi is empty"
    }
    set reference [interpolate $logs $gains [expr {log10($f_ref)}] "f_ref"]
    set log_lo [expr {log10($f_lo)}]
    set log_hi [expr {log10($f_hi)}]

    set band [list [interpolate $logs $gains $log_lo "f_lo"] \
                  [interpolate $logs $gains $log_hi "f_hi"]]
    foreach x $logs gain $gains {
        if {$x > $log_lo && $x < $log_hi} {
            lappend band $gain
        }
    }

    set worst 0.0
    foreach gain $band {
        set deviation [expr {abs($gain - $reference)}]
        if {$deviation > $worst} {
            set worst $deviation
        }
    }
    return $worst
}

proc measure::bandwidth {freqs mags f_ref} {
    lassign [sweep $freqs $mags f_ref $f_ref] logs gains
    set start [expr {log10($f_ref)}]
    set target [expr {[interpolate $logs $gains $start "f_ref"] - 3.0}]
    set crossing [falling_through $logs $gains $start $target]
    if {$crossing eq ""} {
        error "gain stays within 3 dB of its value at $f_ref Hz up to the end of the sweep"
    }
    return [expr {10.0 ** $crossing}]
}

proc measure::phase_margin {freqs mags phases_deg} {
    lassign [sweep $freqs $mags] logs gains
    set phases [numbers phases_deg $phases_deg 2]
    same_length freqs $logs phases_deg $phases

    # Unwrap from the first point
    set unwrapped [list [lindex $phases 0]]
    set previous [lindex $phases 0]
    set offset 0.0
    foreach phase [lrange $phases 1 end] {
        set step [expr {$phase - $previous}]
        set offset [expr {$offset - 360.0 * round($step / 360.0)}]
        lappend unwrapped [expr {$phase + $offset}]
        set previous $phase
    }

    set crossing [falling_through $logs $gains [lindex $logs 0] 0.0]
    if {$crossing eq ""} {
        error "loop gain never falls through 1 within the sweep"
    }
    return [expr {180.0 + [interpolate $logs $unwrapped $crossing "crossover"]}]
}

# Noise

# A noise spectrum and a band inside it, checked; returns the four as numbers
proc measure::spectrum {freqs density f1 f2} {
    set freqs [numbers freqs $freqs 2]
    set density [numbers density $density 2]
    same_length freqs $freqs density $density
    positive freqs $freqs
    positive density $density
    increasing freqs $freqs
    set f1 [number f1 $f1]
    set f2 [number f2 $f2]
    if {$f1 >= $f2} {
        error "band $f1 to $f2 is empty"
    }
    covers $freqs $f1 f1
    covers $freqs $f2 f2
    return [list $freqs $density $f1 $f2]
}

proc measure::integrate_noise {freqs density f1 f2} {
    lassign [spectrum $freqs $density $f1 $f2] freqs density f1 f2

    # Each segment is d(f) = d0 (f/f0)^slope, so d^2 integrates in closed form.
    set total 0.0
    set count [llength $freqs]
    for {set i 0} {$i < $count - 1} {incr i} {
        set fa [lindex $freqs $i]
        set fb [lindex $freqs $i+1]
        set low [expr {max($fa, $f1)}]
        set high [expr {min($fb, $f2)}]
        if {$low >= $high} {
            continue
        }
        set da [lindex $density $i]
        set db [lindex $density $i+1]
        set exponent [expr {2.0 * log($db / $da) / log($fb / $fa) + 1.0}]
        if {abs($exponent) < 1e-9} {
            set part [expr {$da * $da * $fa * log($high / $low)}]
        } else {
            set part [expr {$da * $da * $fa / $exponent
                            * (($high / $fa) ** $exponent - ($low / $fa) ** $exponent)}]
        }
        set total [expr {$total + $part}]
    }
    return [expr {sqrt($total)}]
}

# Output noise over a band referred to the input by the gain at f_ref, with both spectra of one
# .noise run. The gain is onoise over inoise, so f_ref must lie where the gain is flat.
proc measure::referred_noise {freqs onoise inoise f1 f2 f_ref} {
    set output [integrate_noise $freqs $onoise $f1 $f2]
    set freqs [numbers freqs $freqs 2]
    set onoise [numbers onoise $onoise 2]
    set inoise [numbers inoise $inoise 2]
    same_length freqs $freqs inoise $inoise
    positive inoise $inoise
    set f_ref [positive f_ref [number f_ref $f_ref]]
    set gains [lmap out $onoise in $inoise { expr {$out / $in} }]
    return [expr {$output / [interpolate $freqs $gains $f_ref "f_ref"]}]
}

# Noise of a sample that tracks the signal through a first-order RC of time constant tau
proc measure::sampled_noise {freqs density tau f1 f2} {
    set freqs [numbers freqs $freqs 2]
    set density [numbers density $density 2]
    same_length freqs $freqs density $density
    set tau [number tau $tau]
    if {$tau <= 0.0} {
        error "tau must be positive, not $tau"
    }
    set weighted [lmap f $freqs d $density {
        expr {$d / sqrt(1.0 + (2.0 * acos(-1.0) * $f * $tau) ** 2)}
    }]
    return [integrate_noise $freqs $weighted $f1 $f2]
}

# Noise of a weighted sum of holds, each tracking the signal through its own first-order RC
# and ending at its own time: the integral of S(f) |sum w e^(-j 2 pi f t) / (1 + j 2 pi f tau)|^2
# over a linear grid, so that noise common to holds close in time cancels as it does in the
# circuit. Each hold is a list {time weight tau}.
proc measure::held_noise {freqs density holds f1 f2 points} {
    lassign [spectrum $freqs $density $f1 $f2] freqs density f1 f2
    if {![string is integer -strict $points] || $points < 2} {
        error "points must be a whole number of at least 2, not '$points'"
    }
    if {![llength $holds]} {
        error "no holds"
    }
    foreach hold $holds {
        if {[llength $hold] != 3} {
            error "a hold is {time weight tau}, not '$hold'"
        }
        lassign $hold time weight tau
        number time $time
        number weight $weight
        if {[number tau $tau] <= 0.0} {
            error "tau must be positive, not $tau"
        }
    }

    set two_pi [expr {2.0 * acos(-1.0)}]
    set step [expr {($f2 - $f1) / ($points - 1)}]
    set total 0.0
    for {set i 0} {$i < $points} {incr i} {
        set f [expr {$f1 + $i * $step}]
        set d [interpolate $freqs $density $f "frequency"]
        set re 0.0
        set im 0.0
        foreach hold $holds {
            lassign $hold time weight tau
            # w e^(-j phi) / (1 + j x)
            set phi [expr {$two_pi * $f * $time}]
            set x [expr {$two_pi * $f * $tau}]
            set a [expr {$weight * cos($phi)}]
            set b [expr {-$weight * sin($phi)}]
            set scale [expr {1.0 / (1.0 + $x * $x)}]
            set re [expr {$re + ($a + $b * $x) * $scale}]
            set im [expr {$im + ($b - $a * $x) * $scale}]
        }
        set weight_end [expr {($i == 0 || $i == $points - 1) ? 0.5 : 1.0}]
        set total [expr {$total + $weight_end * $d * $d * ($re * $re + $im * $im) * $step}]
    }
    return [expr {sqrt($total)}]
}

# Transients

proc measure::transient {times values} {
    set times [numbers times $times 2]
    set values [numbers values $values 2]
    same_length times $times values $values
    increasing times $times
    return [list $times $values]
}

proc measure::crossing {times values level edge {after ""}} {
    lassign [transient $times $values] times values
    set level [number level $level]
    if {$edge ni {rise fall}} {
        error "edge must be rise or fall, not '$edge'"
    }
    if {$after eq ""} {
        set after -Inf
    } else {
        set after [number after $after]
    }
    set sign [expr {$edge eq "rise" ? 1.0 : -1.0}]

    set t0 [lindex $times 0]
    set v0 [expr {$sign * ([lindex $values 0] - $level)}]
    foreach t1 [lrange $times 1 end] value [lrange $values 1 end] {
        set v1 [expr {$sign * ($value - $level)}]
        if {$v0 < 0.0 && $v1 >= 0.0} {
            set t [expr {$t0 + ($t1 - $t0) * (-$v0) / ($v1 - $v0)}]
            if {$t > $after} {
                return $t
            }
        }
        set t0 $t1
        set v0 $v1
    }
    error "no $edge crossing of $level after $after"
}

proc measure::cal_time {times reset done threshold} {
    set released [crossing $times $reset $threshold rise]
    return [expr {[crossing $times $done $threshold rise $released] - $released}]
}

proc measure::settle_time {times values fraction} {
    lassign [transient $times $values] times values
    set fraction [number fraction $fraction]
    if {$fraction <= 0.0 || $fraction >= 1.0} {
        error "fraction must lie between 0 and 1, not $fraction"
    }
    set final [lindex $values end]
    set band [expr {$fraction * abs($final)}]
    if {$band == 0.0} {
        error "final value is zero, so a relative band has no width"
    }

    set last_out -1
    set index 0
    foreach value $values {
        if {abs($value - $final) > $band} {
            set last_out $index
        }
        incr index
    }
    if {$last_out < 0} {
        error "signal never leaves the band of $band around $final"
    }

    # Interpolate the exit from the band after the last sample outside it
    set t0 [lindex $times $last_out]
    set t1 [lindex $times $last_out+1]
    set d0 [expr {[lindex $values $last_out] - $final}]
    set d1 [expr {[lindex $values $last_out+1] - $final}]
    set edge [expr {$d0 > 0.0 ? $band : -$band}]
    return [expr {$t0 + ($t1 - $t0) * ($d0 - $edge) / ($d0 - $d1)}]
}

# count samples from start on, evenly spaced up to stop, by linear interpolation
proc measure::resample {times values start stop count} {
    set dt [expr {($stop - $start) / $count}]
    set samples {}
    set i [segment $times $start "window start"]
    set last [expr {[llength $times] - 1}]
    for {set n 0} {$n < $count} {incr n} {
        set t [expr {$start + $n * $dt}]
        while {$i < $last - 1 && [lindex $times $i+1] < $t} {
            incr i
        }
        set ta [lindex $times $i]
        set tb [lindex $times $i+1]
        set va [lindex $values $i]
        set vb [lindex $values $i+1]
        lappend samples [expr {$va + ($vb - $va) * ($t - $ta) / ($tb - $ta)}]
    }
    return $samples
}

# The last periods of a record, checked: returns its start time
proc measure::last_periods {times f0 periods} {
    positive f0 $f0
    if {![string is integer -strict $periods] || $periods < 1} {
        error "periods must be a positive integer, not '$periods'"
    }
    set start [expr {[lindex $times end] - $periods / $f0}]
    if {$start < [lindex $times 0]} {
        error "$periods periods of $f0 Hz need data from $start s, which starts at [lindex $times 0] s"
    }
    return $start
}

# Amplitude of the tone at f0 over the last whole periods, by its DFT bin
proc measure::tone_amplitude {times values f0 periods} {
    lassign [transient $times $values] times values
    set f0 [number f0 $f0]
    set start [last_periods $times $f0 $periods]
    set count [expr {64 * $periods}]
    return [bin_amplitude [resample $times $values $start [lindex $times end] $count] $periods]
}

# Amplitude of a sine with the given number of cycles in the samples, from its DFT bin
proc measure::bin_amplitude {samples cycles} {
    set count [llength $samples]
    set w [expr {2.0 * acos(-1.0) * $cycles / $count}]
    set re 0.0
    set im 0.0
    set n 0
    foreach x $samples {
        set re [expr {$re + $x * cos($w * $n)}]
        set im [expr {$im - $x * sin($w * $n)}]
        incr n
    }
    return [expr {2.0 * hypot($re, $im) / $count}]
}

proc measure::thd_db {times values f0 periods harmonics} {
    lassign [transient $times $values] times values
    set f0 [number f0 $f0]
    if {![string is integer -strict $harmonics] || $harmonics < 2} {
        error "harmonics must be an integer of 2 or more, not '$harmonics'"
    }
    set start [last_periods $times $f0 $periods]
    set stop [lindex $times end]

    # Uniform resampling, at least 64 points a period and 4 per top harmonic
    set per_period [expr {max(64, 4 * $harmonics)}]
    set count [expr {$per_period * $periods}]
    set samples [resample $times $values $start $stop $count]

    # DFT at each harmonic
    set power 0.0
    for {set k 1} {$k <= $harmonics} {incr k} {
        set amplitude [bin_amplitude $samples [expr {$k * $periods}]]
        if {$k == 1} {
            set fundamental $amplitude
        } else {
            set power [expr {$power + $amplitude * $amplitude}]
        }
    }
    if {$fundamental == 0.0} {
        error "no fundamental at $f0 Hz"
    }
    if {$power == 0.0} {
        error "harmonics are exactly zero, so THD in dB is unbounded"
    }
    return [expr {20.0 * log10(sqrt($power) / $fundamental)}]
}

# Codes and decisions

proc measure::best_code {values} {
    set values [numbers values $values]
    set best 0
    set index 0
    foreach value $values {
        if {$value < [lindex $values $best]} {
            set best $index
        }
        incr index
    }
    return $best
}

# Mean of the calibrated code less the flattest code over a set of runs, in LSB
proc measure::mean_signed_error {codes bests} {
    set codes [numbers codes $codes]
    set bests [numbers bests $bests]
    same_length codes $codes bests $bests
    set sum 0.0
    foreach code $codes best $bests {
        if {$code != round($code) || $best != round($best)} {
            error "codes must be whole numbers: $code, $best"
        }
        set sum [expr {$sum + $code - $best}]
    }
    return [expr {$sum / [llength $codes]}]
}

# Codes of the coarse pass: every fourth code and both ends of the bank
proc measure::coarse_codes {last} {
    set codes {}
    for {set code 0} {$code < $last} {incr code 4} { lappend codes $code }
    lappend codes $last
    return $codes
}

# Codes of the fine pass: those within three of the coarse best that were not yet run.
# Flatness against code is V-shaped, so the best of all codes lies in that window.
proc measure::refine_codes {best last done} {
    if {![string is integer -strict $best]} {
        error "best code is not an integer: '$best'"
    }
    set codes {}
    for {set code [expr {max(0, $best - 3)}]} {$code <= min($last, $best + 3)} {incr code} {
        if {$code ni $done} { lappend codes $code }
    }
    return $codes
}

# Calibrated codes against the flattest code, each calibration counted as it came. Returns the
# number of calibrations, the histogram as code and count pairs in code order, and the shares
# off by exactly one code (off_by_one) and by more than one (beyond_one).
proc measure::code_shares {codes best} {
    if {![regexp {^[0-9]+$} $best] || [scan $best %d best] != 1 || $best > 31} {
        error "flattest code '$best' is not a code of the bank"
    }
    if {[catch {llength $codes} count]} {
        error "codes is not a list"
    }
    if {$count == 0} {
        error "no calibrated code"
    }
    set histogram [dict create]
    set one 0
    set beyond 0
    set index 0
    foreach code $codes {
        if {![regexp {^[0-9]+$} $code] || [scan $code %d code] != 1 || $code > 31} {
            error "calibration $index gave '$code', not a code of the bank"
        }
        dict incr histogram $code
        set distance [expr {abs($code - $best)}]
        if {$distance == 1} {
            incr one
        } elseif {$distance > 1} {
            incr beyond
        }
        incr index
    }
    set pairs {}
    foreach code [lsort -integer [dict keys $histogram]] {
        lappend pairs $code [dict get $histogram $code]
    }
    return [dict create calibrations $count histogram $pairs \
        off_by_one [expr {double($one) / $count}] beyond_one [expr {double($beyond) / $count}]]
}

# Name of the worst of several cases, each a name and its code_shares: the largest share more
# than one code off, then the largest share off by one, the first listed on a tie
proc measure::worst_case {cases} {
    if {[catch {dict size $cases} count] || $count == 0} {
        error "no case to compare"
    }
    set worst ""
    dict for {name shares} $cases {
        foreach key {beyond_one off_by_one} {
            if {[catch {dict get $shares $key} share] || ![string is double -strict $share]} {
                error "case $name has no share $key"
            }
            set $key $share
        }
        if {$worst eq "" || $beyond_one > $worst_beyond
                || ($beyond_one == $worst_beyond && $off_by_one > $worst_one)} {
            set worst $name
            set worst_beyond $beyond_one
            set worst_one $off_by_one
        }
    }
    return $worst
}

proc measure::offset {inputs decisions} {
    set inputs [numbers inputs $inputs 2]
    set decisions [numbers decisions $decisions 2]
    same_length inputs $inputs decisions $decisions
    set pairs {}
    foreach input $inputs decision $decisions {
        if {$decision != 0.0 && $decision != 1.0} {
            error "decisions must be 0 or 1, not $decision"
        }
        lappend pairs [list $input [expr {int($decision)}]]
    }
    set pairs [lsort -real -index 0 $pairs]

    set changes 0
    set previous [lindex $pairs 0]
    foreach pair [lrange $pairs 1 end] {
        if {[lindex $pair 1] != [lindex $previous 1]} {
            incr changes
            set below $previous
            set above $pair
        }
        set previous $pair
    }
    if {$changes != 1} {
        error "decisions change $changes times along the input, exactly one change is needed"
    }
    if {[lindex $below 1] != 0} {
        error "decisions change from 1 to 0 as the input rises"
    }
    return [expr {([lindex $below 0] + [lindex $above 0]) / 2.0}]
}

# Eye of a sampled NRZ record: samples and the bit being sent at each, per_ui samples a unit
# interval. The channel's delay is unknown, so each delay up to four unit intervals is tried.
# Returns height, the largest gap between the lowest one and the highest zero, and width, the
# open run around it in unit intervals.
proc measure::eye {samples bits per_ui} {
    set samples [numbers samples $samples]
    same_length samples $samples bits $bits
    if {![string is integer -strict $per_ui] || $per_ui < 2} {
        error "per_ui must be an integer of 2 or more, not '$per_ui'"
    }
    set units [expr {[llength $samples] / $per_ui}]
    set delays 4
    if {$units < $delays + 8} {
        error "$units unit intervals are too few for an eye"
    }
    set sent {}
    for {set unit 0} {$unit < $units} {incr unit} {
        set bit [lindex $bits [expr {$unit * $per_ui}]]
        if {![string is double -strict $bit] || ($bit != 0 && $bit != 1)} {
            error "bit $unit is '$bit', not 0 or 1"
        }
        lappend sent [expr {$bit == 1}]
    }
    if {[lsearch $sent 0] < 0 || [lsearch $sent 1] < 0} {
        error "the record sends only one level"
    }

    set openings {}
    for {set lag 0} {$lag < $delays * $per_ui} {incr lag} {
        set lowest_one Inf
        set highest_zero -Inf
        for {set unit 0} {$unit + $delays < $units} {incr unit} {
            set value [lindex $samples [expr {$unit * $per_ui + $lag}]]
            if {[lindex $sent $unit]} {
                set lowest_one [expr {min($lowest_one, $value)}]
            } else {
                set highest_zero [expr {max($highest_zero, $value)}]
            }
        }
        lappend openings [expr {$lowest_one - $highest_zero}]
    }

    set best 0
    for {set lag 1} {$lag < [llength $openings]} {incr lag} {
        if {[lindex $openings $lag] > [lindex $openings $best]} { set best $lag }
    }
    set height [lindex $openings $best]
    if {$height <= 0.0} {
        return [dict create height $height width 0.0]
    }
    set first $best
    while {$first > 0 && [lindex $openings $first-1] > 0.0} { incr first -1 }
    set last $best
    while {$last < [llength $openings] - 1 && [lindex $openings $last+1] > 0.0} { incr last }
    return [dict create height $height width [expr {min(1.0, double($last - $first + 1) / $per_ui)}]]
}
