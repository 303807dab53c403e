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

# Fits a first-order high-pass H(s) = g s / (s + 2 pi f_hp) to complex samples between f_lo
# and f_hi, and returns g and f_hp in Hz. 1/H = 1/g + 2 pi f_hp / (g s) is linear in 1/g and
# f_hp / g, and each sample's residual is scaled by |H| so that the fit weighs relative errors
# and the deep low end does not dominate it.
proc fit::high_pass {freqs reals imags f_lo f_hi} {
    foreach name {freqs reals imags} {
        foreach value [set $name] {
            if {![string is double -strict $value]} { error "$name has a bad value '$value'" }
        }
    }
    if {[llength $reals] != [llength $freqs] || [llength $imags] != [llength $freqs]} {
        error "frequencies, real and imaginary parts differ in length"
    }
    if {$f_lo <= 0.0} { error "the band must start above 0 Hz" }

    # Normal equations of 1 - H (x + y / jw) = 0, w in units of w0, x = 1/g, y = w_hp / (g w0)
    set two_pi [expr {2.0 * acos(-1.0)}]
    set w0 [expr {$two_pi * sqrt($f_lo * $f_hi)}]
    set normal {{0.0 0.0} {0.0 0.0}}
    set right {0.0 0.0}
    set count 0
    foreach f $freqs re $reals im $imags {
        if {$f < $f_lo || $f > $f_hi} { continue }
        set w [expr {$two_pi * $f / $w0}]
        foreach row [list [list $re [expr {$im / $w}] 1.0] [list $im [expr {-$re / $w}] 0.0]] {
            lassign $row p q target
            lset normal 0 0 [expr {[lindex $normal 0 0] + $p * $p}]
            lset normal 0 1 [expr {[lindex $normal 0 1] + $p * $q}]
            lset normal 1 1 [expr {[lindex $normal 1 1] + $q * $q}]
            lset right 0 [expr {[lindex $right 0] + $p * $target}]
            lset right 1 [expr {[lindex $right 1] + $q * $target}]
        }
        incr count
    }
    if {$count < 2} { error "$count samples from $f_lo to $f_hi Hz, a high-pass needs 2" }
    lset normal 1 0 [lindex $normal 0 1]

    lassign [solve $normal $right] x y
    if {$x == 0.0 || $y / $x <= 0.0} {
        error "the samples are no high-pass: 1/H = $x + $y w0 / s"
    }
    return [list [expr {1.0 / $x}] [expr {$w0 * $y / $x / $two_pi}]]
}

# Fits the input node, C_T across R_H in series with R_V || C_V, to complex samples of its
# impedance between f_lo and f_hi, and returns C_T, R_H, R_V and C_V. The impedance is
# (n0 + n1 s) / (1 + d1 s + d2 s^2) with n0 = R_H + R_V, n1 = R_H tau_V,
# d1 = tau_V + C_T n0 and d2 = C_T R_H tau_V, tau_V = R_V C_V.
proc fit::input_section {freqs reals imags f_lo f_hi} {
    lassign [rational $freqs $reals $imags 1 2 $f_lo $f_hi] numerator denominator
    lassign $numerator n0 n1
    lassign [lrange $denominator 1 2] d1 d2
    set fitted "($n0 + $n1 s) / (1 + $d1 s + $d2 s^2)"
    if {$n1 <= 0.0 || $d2 <= 0.0} { error "the samples are no input section: $fitted" }

    set c_t [expr {$d2 / $n1}]
    set tau_v [expr {$d1 - $c_t * $n0}]
    set r_h [expr {$tau_v > 0.0 ? $n1 / $tau_v : 0.0}]
    set r_v [expr {$n0 - $r_h}]
    if {$r_h <= 0.0 || $r_v <= 0.0} {
        error "the samples are no input section: $fitted gives R_H $r_h and R_V $r_v Ohm"
    }
    return [list $c_t $r_h $r_v [expr {$tau_v / $r_v}]]
}
