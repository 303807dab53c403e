# Plots the equalized response of a receiver run: plot_response.tcl OUTDIR PNG
lassign $argv outdir png
set runs [glob -nocomplain -directory [file join $outdir spec receiver] -type d *]
if {[llength $runs] != 1} { error "expected one receiver run under $outdir, found [llength $runs]" }
set run [lindex $runs 0]

set handle [open [file join $run command.log]]
set log [read $handle]
close $handle
foreach name {code best_code zt_10meg_dbohm flatness_db bw_mhz cal_time_us} {
    if {![regexp -line "^$name = (\\S+)" $log -> value]} { error "the receiver run printed no $name" }
    set figure($name) $value
    puts "$name = $value"
}
set code [expr {int($figure(code))}]
# The calibrated code and the reset code both run in the search's coarse pass
set calibrated [file join $run ac_search_coarse$code.txt]
set reset [file join $run ac_search_coarse16.txt]
foreach file [list $calibrated $reset] {
    if {![file exists $file]} { error "missing $file" }
}

set script [file join $run plot.gp]
set handle [open $script w]
puts $handle "set terminal pngcairo size 800,500 font ',11'"
puts $handle "set output '$png'"
puts $handle "set logscale x"
puts $handle "set xrange \[1e5:1e9\]"
puts $handle "set xlabel 'Frequency (Hz)'"
puts $handle "set ylabel 'Transimpedance (dBOhm)'"
puts $handle "set grid"
puts $handle "set title 'tt, 2.0 pF diode, lna, eq and bank extracted: calibrated code $code against reset code 16'"
puts $handle "plot '$calibrated' using 1:(20*log10(\$2)) with lines lw 2 title 'code $code (calibrated)', \\"
puts $handle "     '$reset' using 1:(20*log10(\$2)) with lines dt 2 title 'code 16 (reset)'"
close $handle
exec gnuplot $script
puts "wrote $png"
