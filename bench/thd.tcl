# THD for 1 uA peak of photocurrent at 10 MHz on 1 uA and on 20 uA of average light at the flattest
# code, with the levels at rest in the dark and under 2 uA
source [file join [file dirname [info script]] common.tcl]

set sweep [search_codes "code search, cpd $cpd"]
set best [best_of $sweep]

# THD is specified with the 2.0 pF diode, so the small diode gets the levels only. At the hot
# low-supply points the THD under average light has no row, so its transient is left out there.
set distortion [expr {$cpd > 1e-12}]
set hot_low_supply [expr {$env(SIGNOFF_TEMP) == 105 && $env(SIGNOFF_VDD) == 1.08}]
set under_light [expr {$distortion && !$hot_low_supply}]

set frequency 10e6
# 0.4 us to settle, then the five periods that the measurement reads
set stop 0.9e-6
set text [deck_head "THD at code $best, cpd $cpd"]
append text [channel] [diode {{iph}}] [idle_controls] [static_code]
append text ".param code=$best iph=0\nvlight light 0 dc 0 ac 1 sin(0 1 $frequency)\n"
append text ".control\nop\n" [level_probes dark]
append text "alterparam iph = 2e-6\nreset\nop\n" [level_probes light]
append text "ac dec 40 100k 1g\nlet mag = abs(v(out)) * 1e6\nwrdata $rundir/ac_light.txt mag\n"
if {$distortion} {
    append text "alterparam iph = 1e-6\nreset\nsave v(out) v(xrx.n1) v(xrx.src) v(xrx.xbank.p30)\n"
    append text "tran 0.02n $stop 0 0.1n\nwrdata $rundir/thd.txt v(out) v(xrx.n1)\n"
    append text "meas tran src_min min v(xrx.src) from=0.4u to=$stop\n"
    append text "meas tran off_plate_min min v(xrx.xbank.p30) from=0.4u to=$stop\n"
    append text "meas tran off_plate_max max v(xrx.xbank.p30) from=0.4u to=$stop\n"
}
if {$under_light} {
    append text "alterparam iph = 20e-6\nreset\nsave v(out)\ntran 0.02n $stop 0 0.1n\nwrdata $rundir/thd_light.txt v(out)\n"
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
lassign [measure::read_columns [file join $rundir ac_light.txt]] freqs mags
figure sink_margin_light_v [least_margin $output light {sink sink_cascode}]
figure flatness_light_db [measure::flatness_db $freqs $mags 10e6 200e3 40e6]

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

if {$under_light} {
    lassign [measure::read_columns [file join $rundir thd_light.txt]] time out
    figure thd_light_db [measure::thd_db $time $out $frequency 5 5]
}
