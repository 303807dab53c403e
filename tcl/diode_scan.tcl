# Diode capacitances of the scan: each given value times 1.065^(k/10), k = 0 to 9
foreach cpd $argv {
    for {set k 0} {$k < 10} {incr k} {
        lappend values [format %.4g [expr {$cpd * pow(1.065, $k / 10.0)}]]
    }
}
puts $values
