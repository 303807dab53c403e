# Records of the channel model for the datasheet: model_records.tcl PARAMS TEMPERATURE_RUNS OUT LABEL
#   diode_scan.txt   calibration from 0.4 to 2.2 pF with the typical parameters
#   temperature.txt  code against temperature, from model bench runs at each temperature
#   eye_2p0.*, eye_0p52.*  PRBS-7 at 125 Mb/s at the calibrated code
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl measure.tcl]
lassign $argv params temperature_runs out label
if {$label eq ""} { error "usage: model_records.tcl PARAMS TEMPERATURE_RUNS OUT LABEL" }
file mkdir $out

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc figure_of {text name} {
    if {![regexp -line "^$name = (\\S+)" $text -> number] || ![string is double -strict $number]} {
        error "no $name in the output"
    }
    return $number
}

set vvp [file join $out rx_model_tb.vvp]
exec iverilog -g2012 -Wall -s rx_model_tb -o $vvp $params [file join $root model rx_model.sv] \
    [file join $root rtl cal_seq.sv] [file join $root model rx_model_tb.sv] 2>@1

# Diode scan at 27 C
set text "# cpd_pf temp_c code best_code flatness_db\n"
set count 0
foreach line [split [exec vvp -n $vvp +from=0.4 +to=2.2 +points=19 2>@1] \n] {
    if {[regexp {^([\d.]+) (\d+) (\d+) ([\d.]+)$} $line -> diode code best flat]} {
        append text "$diode 27 $code $best $flat\n"
        incr count
    }
}
if {$count != 19} { error "the diode scan gave $count of 19 rows" }
write_file [file join $out diode_scan.txt] $text

# Code against temperature: one model bench run for each temperature and diode
set text "# cpd_pf temp_c code best_code flatness_db\n"
set rows {}
foreach folder [glob -nocomplain -directory [file join $temperature_runs spec model] -type d *] {
    if {![regexp {cpd_([0-9.e+-]+)_temp_(-?[0-9.]+)$} [file tail $folder] -> diode celsius]} {
        error "cannot read the diode and temperature of [file tail $folder]"
    }
    set handle [open [file join $folder command.log]]
    set log [read $handle]
    close $handle
    lappend rows [list [format %.3f [expr {$diode * 1e12}]] $celsius [expr {int([figure_of $log code])}] \
        [expr {int([figure_of $log best_code])}] [format %.3f [figure_of $log flatness_db]]]
}
if {[llength $rows] == 0} { error "no model runs under $temperature_runs" }
foreach row [lsort -real -index 1 [lsort -real -index 0 $rows]] {
    append text "[join $row { }]\n"
}
write_file [file join $out temperature.txt] $text

# Eye diagrams, two unit intervals a trace
foreach {tag diode} {2p0 2.0e-12 0p52 0.52e-12} {
    set samples [file join $out eye_$tag.samples]
    set output [exec vvp -n $vvp +eye=$samples +cpd=$diode 2>@1]
    lassign [measure::read_columns $samples] times bits outs
    set eye [measure::eye $outs $bits 80]
    set text "# PRBS-7 at 125 Mb/s, 0 to 2 uA, code [figure_of $output code]\n# time_ui out_mv\n"
    set per_trace 160
    for {set start 0} {$start + $per_trace <= [llength $outs]} {incr start 80} {
        for {set k 0} {$k < $per_trace} {incr k} {
            append text "[format %.4f [expr {($k + 1) / 80.0}]] [format %.3f [expr {[lindex $outs $start+$k] * 1e3}]]\n"
        }
        append text "\n"
    }
    write_file [file join $out eye_$tag.txt] $text
    write_file [file join $out eye_$tag.summary] [format "code = %d\neye_height_mv = %.2f\neye_width_ui = %.3f\n" \
        [figure_of $output code] [expr {[dict get $eye height] * 1e3}] [dict get $eye width]]
    file delete $samples
}
write_file [file join $out label.txt] "$label\n"
