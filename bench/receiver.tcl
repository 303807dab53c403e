# Calibration from reset release with the sequencer in the loop, then the channel at the code it chose
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] preamp_noise.tcl]

set period 50e-9
# Released a quarter period after a rising clock edge, away from both edges
set release 212.5e-9
# CAL_ON falls at 5.2 us. The stop gives the calibration blocks 200 ns to switch off before the
# last 200 ns, over which the idle power is averaged.
set calibration [calibrate "calibration from reset release, cpd $cpd" $release 5.6e-6]
set code [dict get $calibration code]
set cal_time [dict get $calibration cal_time]
set power [expr {-[dict get $calibration idd_idle] * $env(SIGNOFF_VDD) * 1e3}]

# The flattest code of the same channel
set sweep [search_codes "code search after calibration, cpd $cpd" [list 16 $code]]
set best [best_of $sweep]
set freqs [dict get $sweep $code freqs]
set mags [dict get $sweep $code mags]

figure code $code
figure best_code $best
figure cal_time_us [expr {$cal_time * 1e6}]
figure code_error_lsb [expr {abs($code - $best)}]
figure flatness_db [dict get $sweep $code flat]
figure flatness_uncal_db [dict get $sweep 16 flat]
figure zt_10meg_dbohm [dict get $sweep $code zt]
figure bw_mhz [expr {[measure::bandwidth $freqs $mags 10e6] / 1e6}]
figure power_mw $power
figure src_min_v [dict get $calibration src_min]
figure sink_drain_min_v [dict get $calibration sink_drain_min]
# Bottom plate of the top bank cell during the search, off unless a trial sets code 31
figure off_plate_min_v [dict get $calibration off_plate_min]
figure off_plate_max_v [dict get $calibration off_plate_max]

# The recorded scans need the calibration only
if {[info exists env(CALIBRATION_ONLY)]} { exit 0 }

# Levels at the calibrated code in the dark and with 2 uA of average light, and the output noise
# with that light, the most under which calibration is specified, so its 2qI reaches the decision
set text [deck_head "levels, noise and light at code $code, cpd $cpd"]
append text [channel] [diode {{iph}}] [idle_controls] [static_code]
append text ".param code=$code iph=2e-6\nvlight light 0 dc 0 ac 1\n.control\n"
append text "noise v(out) vlight dec 40 1k 1g\nsetplot noise1\nwrdata $rundir/onoise.txt onoise_spectrum\n"
foreach {state current} {dark 0 light 2e-6} {
    append text "alterparam iph = $current\nreset\nop\n" [level_probes $state]
}
append text "ac dec 40 100k 1g\nlet mag = abs(v(out)) * 1e6\nwrdata $rundir/ac_light.txt mag\n"
append text ".endc\n"
set output [run_deck levels $text]

lassign [measure::read_columns [file join $rundir ac_light.txt]] freqs mags
figure n2_headroom_v [least_margin $output dark {pair_m1 pair_m2}]
figure output_margin_v [least_margin $output dark output]
figure eq_margin_v [least_margin $output dark m3]
figure sink_margin_v [least_margin $output dark {sink sink_cascode}]
figure sink_ro_ratio [value $output dark_sink_ro_ratio]
figure sink_margin_light_v [least_margin $output light {sink sink_cascode}]
figure flatness_light_db [measure::flatness_db $freqs $mags 10e6 200e3 40e6]
figure zt_light_dbohm [measure::gain_db_at $freqs $mags 10e6]

# One code's tail at the decision: one step-and-compare trial, as the sequencer runs it, at the
# calibrated code and one at the next, each from its own operating point and read as P - M
# after JOIN. Two trials in one run read about 130 uV apart at tt even at the same code, so
# each code gets a run of its own.
set neighbour [expr {$code < 31 ? $code + 1 : $code - 1}]
lassign [trial_controls] controls decided
set text [deck_head "one trial at codes $code and $neighbour, cpd $cpd"]
append text [channel] [diode] [static_code] $controls
append text ".param code=$code\nvlight light 0 0\n.control\nsave v(xrx.p) v(xrx.m)\n"
foreach trial [list $code $neighbour] {
    append text "alterparam code = $trial\nreset\ntran 0.1n [expr {$decided - 50e-9}] 0 $max_step\n"
    append text "let joined = v(xrx.p) - v(xrx.m)\nmeas tran held_$trial find joined at=[expr {$decided - 60e-9}]\n"
}
append text ".endc\n"
set output [run_deck tails $text]
set tail [expr {abs([value $output held_$neighbour] - [value $output held_$code])}]

# Estimate from .noise of P - M for bits 1 and 0: two trials 11 cycles apart, each with its four
# holds weighted as JOIN shares them. An early hold is a first-order RC of about 6 ns ending 15 ns
# after its edge, a late one an RC of about 12 ns ending 200 ns after it. Noise common to holds
# close in time cancels here as in the circuit. To that come kT/C of the eight 1 pF holds and
# the auto-zeroed preamplifier, whose own .noise at the corner is sampled twice.
set hold_tau 6e-9
set early_end 15e-9
set late_tau 12e-9
set holds {}
foreach start [list 0 [expr {11 * $period}]] {
    set fall [expr {$start + 5 * $period}]
    lappend holds [list [expr {$start + 200e-9}] 0.25 $late_tau] [list [expr {$fall + $early_end}] 0.25 $hold_tau]
    lappend holds [list [expr {$start + $early_end}] -0.25 $hold_tau] [list [expr {$fall + 200e-9}] -0.25 $late_tau]
}
lassign [measure::read_columns [file join $rundir onoise.txt]] freqs density
set kelvin [expr {$env(SIGNOFF_TEMP) + 273.15}]
set channel [measure::held_noise $freqs $density $holds 1e3 1e9 10000]
set ktc [expr {1.380649e-23 * $kelvin / 1e-12 / 2.0}]
set preamp [preamp_noise]
figure preamp_noise_uv [expr {$preamp * 1e6}]
set sigma [expr {sqrt($channel ** 2 + $ktc + 2.0 * $preamp ** 2)}]
figure tail_one_code_uv [expr {$tail * 1e6}]
figure decision_channel_noise_uv [expr {$channel * 1e6}]
figure decision_noise_uv [expr {$sigma * 1e6}]
figure decision_margin [expr {$tail / (150e-6 + 3.0 * $sigma)}]
