# THD for 1 uA plus 1 uA peak of photocurrent at 10 MHz, at the flattest code
source [file join [file dirname [info script]] common.tcl]

set sweep [search_codes "code search, cpd $cpd"]
set best [best_of $sweep]

set frequency 10e6
# 0.4 us to settle, then the five periods that the measurement reads
set stop 0.9e-6
set text [deck_head "THD at code $best, cpd $cpd"]
append text [channel] [diode 1e-6] [idle_controls] [static_code]
append text ".param code=$best\nvlight light 0 sin(0 1 $frequency)\n"
append text ".control\nsave v(out) v(xrx.n1) v(xrx.src)\ntran 0.02n $stop 0 0.1n\n"
append text "wrdata $rundir/thd.txt v(out) v(xrx.n1)\n"
append text "meas tran src_min min v(xrx.src) from=0.4u to=$stop\n.endc\n"
set output [run_deck thd $text]

lassign [measure::read_columns [file join $rundir thd.txt]] time out - n1
figure best_code $best
figure thd_db [measure::thd_db $time $out $frequency 5 5]
figure thd_n1_db [measure::thd_db $time $n1 $frequency 5 5]
figure src_min_v [value $output src_min]
