# THD for 1 uA plus 1 uA peak of photocurrent at 10 MHz at the flattest code, with the levels at
# rest in the dark
source [file join [file dirname [info script]] common.tcl]

set sweep [search_codes "code search, cpd $cpd"]
set best [best_of $sweep]

# THD is specified with the 2.0 pF diode, so the small diode gets the levels only
set distortion [expr {$cpd > 1e-12}]

set frequency 10e6
# 0.4 us to settle, then the five periods that the measurement reads
set stop 0.9e-6
set text [deck_head "THD at code $best, cpd $cpd"]
append text [channel] [diode {{iph}}] [idle_controls] [static_code]
append text ".param code=$best iph=0\nvlight light 0 sin(0 1 $frequency)\n"
append text ".control\nop\n" [level_probes dark]
if {$distortion} {
    append text "alterparam iph = 1e-6\nreset\nsave v(out) v(xrx.n1) v(xrx.src) v(xrx.xbank.p30)\n"
    append text "tran 0.02n $stop 0 0.1n\nwrdata $rundir/thd.txt v(out) v(xrx.n1)\n"
    append text "meas tran src_min min v(xrx.src) from=0.4u to=$stop\n"
    append text "meas tran off_plate_min min v(xrx.xbank.p30) from=0.4u to=$stop\n"
    append text "meas tran off_plate_max max v(xrx.xbank.p30) from=0.4u to=$stop\n"
}
append text ".endc\n"
set output [run_deck thd $text]

figure best_code $best
figure flatness_db [dict get $sweep $best flat]
figure pair_margin_v [least_margin $output dark {pair_m1 pair_m2}]
figure output_margin_v [least_margin $output dark output]
figure eq_margin_v [least_margin $output dark m3]
figure sink_margin_v [least_margin $output dark {sink sink_cascode}]
figure sink_ro_ratio [value $output dark_sink_ro_ratio]

if {$distortion} {
    lassign [measure::read_columns [file join $rundir thd.txt]] time out - n1
    figure thd_db [measure::thd_db $time $out $frequency 5 5]
    figure thd_n1_db [measure::thd_db $time $n1 $frequency 5 5]
    figure src_min_v [value $output src_min]

    # Bottom plate of the top bank cell, off unless the code is 31
    if {$best < 31} {
        figure off_plate_min_v [value $output off_plate_min]
        figure off_plate_max_v [value $output off_plate_max]
    }
}
