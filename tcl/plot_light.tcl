# Plots transimpedance and flatness against average light from a light run: plot_light.tcl OUTDIR PNG
lassign $argv outdir png
set runs [lsort [glob -nocomplain -directory [file join $outdir spec light] -type d *]]
if {[llength $runs] != 2} { error "expected a light run for each diode under $outdir, found [llength $runs]" }

set script [file join $outdir plot_light.gp]
set handle [open $script w]
puts $handle "set terminal pngcairo size 900,400 font ',11'"
puts $handle "set output '$png'"
puts $handle "set multiplot layout 1,2"
puts $handle "set xlabel 'Average photocurrent (uA)'"
puts $handle "set grid"
puts $handle "set key bottom right"

# One data file a diode: light, Zt at 10 MHz, flatness
set files {}
foreach run $runs {
    set handle_log [open [file join $run command.log]]
    set log [read $handle_log]
    close $handle_log
    if {![regexp {cpd_([0-9.e-]+)} [file tail $run] -> cpd]} { error "no diode in the run name [file tail $run]" }
    set points [regexp -all -inline -line {^zt_([0-9.e+-]+)ua_dbohm = (\S+)$} $log]
    if {[llength $points] < 6} { error "the light run at cpd $cpd printed fewer than three levels" }
    set data [file join $outdir light_$cpd.dat]
    set out [open $data w]
    foreach {- current zt} $points {
        if {![regexp -line "^flatness_${current}ua_db = (\\S+)$" $log -> flat]} { error "no flatness at $current uA" }
        puts $out "$current $zt $flat"
    }
    close $out
    lappend files $data [format "%.2f pF" [expr {$cpd * 1e12}]]
}

puts $handle "set ylabel 'Transimpedance at 10 MHz (dBOhm)'"
puts $handle "plot [join [lmap {file label} $files {format {'%s' using 1:2 with linespoints title '%s'} $file $label}] {, }]"
puts $handle "set ylabel 'Flatness, 200 kHz to 40 MHz (dB)'"
puts $handle "set yrange \[0:1\]"
puts $handle "plot [join [lmap {file label} $files {format {'%s' using 1:3 with linespoints title '%s'} $file $label}] {, }], 0.8 with lines dashtype 2 title 'limit'"
puts $handle "unset multiplot"
close $handle
exec gnuplot $script
puts "wrote $png"
