# Rational fits of simulated frequency responses, for the channel model's parameters
package require Tcl 8.6
package provide fit 1.0

namespace eval fit {}

# Linear system A x = b by Gaussian elimination with partial pivoting
proc fit::solve {matrix vector} {
    set size [llength $vector]
    if {[llength $matrix] != $size} {
        error "matrix has [llength $matrix] rows for $size unknowns"
    }
    for {set row 0} {$row < $size} {incr row} {
        if {[llength [lindex $matrix $row]] != $size} {
            error "matrix row $row has [llength [lindex $matrix $row]] columns, expected $size"
        }
        lset matrix $row [lmap value [concat [lindex $matrix $row] [lindex $vector $row]] {
            if {![string is double -strict $value]} { error "bad value '$value' in the system" }
            expr {double($value)}
        }]
    }

    set scale 0.0
    foreach row $matrix {
        foreach value [lrange $row 0 end-1] { set scale [expr {max($scale, abs($value))}] }
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row $column} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) <= 1e-12 * $scale} {
            error "singular system at unknown $column"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap

        set lead [lindex $matrix $column $column]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / $lead}]
            if {$factor == 0.0} { continue }
            for {set k $column} {$k <= $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
        }
    }

    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $matrix $row $size]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $solution $k]}]
        }
        lset solution $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $solution
}

# Powers of j w / w0 as {re im} pairs, for k = 0 .. order
proc fit::powers {w order} {
    set result {{1.0 0.0}}
    set re 1.0
    set im 0.0
    for {set k 1} {$k <= $order} {incr k} {
        lassign [list [expr {-$im * $w}] [expr {$re * $w}]] re im
        lappend result [list $re $im]
    }
    return $result
}

proc fit::polynomial {coefficients w} {
    set re 0.0
    set im 0.0
    foreach power [powers $w [expr {[llength $coefficients] - 1}]] coefficient $coefficients {
        set re [expr {$re + $coefficient * [lindex $power 0]}]
        set im [expr {$im + $coefficient * [lindex $power 1]}]
    }
    return [list $re $im]
}

# Fits H(s) = (b0 + b1 s + ...) / (1 + a1 s + ...) to complex samples between f_lo and f_hi.
# Levy's linearised equations are reweighted by the last denominator (Sanathanan and
# Koerner), because the plain form leans on the highest frequencies. Returns the numerator
# and the denominator as coefficient lists in seconds, lowest power first.
proc fit::rational {freqs reals imags numerator_order denominator_order f_lo f_hi {passes 6}} {
    foreach name {freqs reals imags} {
        foreach value [set $name] {
            if {![string is double -strict $value]} { error "$name has a bad value '$value'" }
        }
    }
    if {[llength $reals] != [llength $freqs] || [llength $imags] != [llength $freqs]} {
        error "frequencies, real and imaginary parts differ in length"
    }
    set unknowns [expr {$numerator_order + 1 + $denominator_order}]
    set samples {}
    foreach f $freqs re $reals im $imags {
        if {$f >= $f_lo && $f <= $f_hi} { lappend samples [list $f $re $im] }
    }
    if {[llength $samples] < $unknowns} {
        error "[llength $samples] samples from $f_lo to $f_hi Hz for $unknowns unknowns"
    }

    # Frequencies are scaled to the band's geometric centre to keep the system well conditioned.
    set w0 [expr {2.0 * acos(-1.0) * sqrt($f_lo * $f_hi)}]
    set denominator [concat 1.0 [lrepeat $denominator_order 0.0]]
    for {set pass 0} {$pass < $passes} {incr pass} {
        set normal [lrepeat $unknowns [lrepeat $unknowns 0.0]]
        set right [lrepeat $unknowns 0.0]
        foreach sample $samples {
            lassign $sample f re im
            set w [expr {2.0 * acos(-1.0) * $f / $w0}]
            lassign [polynomial $denominator $w] dre dim
            set weight [expr {1.0 / ($dre * $dre + $dim * $dim)}]
            set powers [powers $w [expr {max($numerator_order, $denominator_order)}]]

            # Real and imaginary rows of N(jw) - H(jw) (D(jw) - 1) = H(jw)
            set row_re {}
            set row_im {}
            for {set k 0} {$k <= $numerator_order} {incr k} {
                lassign [lindex $powers $k] pre pim
                lappend row_re $pre
                lappend row_im $pim
            }
            for {set k 1} {$k <= $denominator_order} {incr k} {
                lassign [lindex $powers $k] pre pim
                lappend row_re [expr {-($re * $pre - $im * $pim)}]
                lappend row_im [expr {-($re * $pim + $im * $pre)}]
            }
            foreach row [list $row_re $row_im] target [list $re $im] {
                for {set i 0} {$i < $unknowns} {incr i} {
                    set ri [expr {$weight * [lindex $row $i]}]
                    lset right $i [expr {[lindex $right $i] + $ri * $target}]
                    for {set k 0} {$k < $unknowns} {incr k} {
                        lset normal $i $k [expr {[lindex $normal $i $k] + $ri * [lindex $row $k]}]
                    }
                }
            }
        }
        set solution [solve $normal $right]
        set denominator [concat 1.0 [lrange $solution [expr {$numerator_order + 1}] end]]
    }

    # Back to seconds
    set numerator {}
    for {set k 0} {$k <= $numerator_order} {incr k} {
        lappend numerator [expr {[lindex $solution $k] / $w0 ** $k}]
    }
    set result_denominator {1.0}
    for {set k 1} {$k <= $denominator_order} {incr k} {
        lappend result_denominator [expr {[lindex $denominator $k] / $w0 ** $k}]
    }
    return [list $numerator $result_denominator]
}

# Time constants of 1 + a1 s + a2 s^2 as two real poles, the longer first
proc fit::time_constants {a1 a2} {
    set discriminant [expr {$a1 * $a1 - 4.0 * $a2}]
    if {$a2 <= 0.0 || $a1 <= 0.0 || $discriminant < 0.0} {
        error "1 + $a1 s + $a2 s^2 has no two real poles in the left half-plane"
    }
    set root [expr {sqrt($discriminant)}]
    return [list [expr {($a1 + $root) / 2.0}] [expr {($a1 - $root) / 2.0}]]
}

# Magnitude of N(jw)/D(jw) at f, for checking a fit against its samples
proc fit::magnitude {numerator denominator f} {
    set w [expr {2.0 * acos(-1.0) * $f}]
    lassign [polynomial $numerator $w] nre nim
    lassign [polynomial $denominator $w] dre dim
    return [expr {hypot($nre, $nim) / hypot($dre, $dim)}]
}
