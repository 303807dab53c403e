# Calibration after power-up: VDDA ramps from zero in 1 us and RST_N is released 2 us after VDDA is
# in range, as the powerup_calibration row asks, then the code is compared with the flattest code
source [file join [file dirname [info script]] common.tcl]

# PHOTOCURRENT (A) and RELEASE_DELAY (s after the ramp) are set by make light-powerup only
set light [expr {[info exists env(PHOTOCURRENT)] ? $env(PHOTOCURRENT) : 0}]
set delay [expr {[info exists env(RELEASE_DELAY)] ? $env(RELEASE_DELAY) : 2e-6}]

set ramp 1e-6
# A quarter period after a rising clock edge, for a delay in whole clock periods
set release [expr {$ramp + $delay + 12.5e-9}]
set supply "pwl(0 0 $ramp {vdd})"
set title "calibration after a supply ramp, cpd $cpd"
if {$light != 0} { append title ", $light A of light" }
set calibration [calibrate $title $release [expr {$release + 5.3e-6}] $supply $light]
code_figures "code search, cpd $cpd" $calibration
figure cal_time_us [expr {[dict get $calibration cal_time] * 1e6}]

if {$light == 0} { exit 0 }

# State at release under light
# The calibration deck saves none of the DC restore's nodes, so the ramp is run again up to the
# release without the sequencer, its reset outputs on static sources (code 16, controls low).
set sink [find_mos dc_restore G {X SS}]
set text [deck_head "supply ramp up to reset release, cpd $cpd, $light A of light" $supply]
append text [channel] [diode $light]
append text [string map [list [reset_released] "vrst rstsrc 0 0\nrrst rstsrc rst_n 300\n"] [idle_controls]]
append text [static_code] ".param code=16\nvlight light 0 0\n"
append text ".control\n"
append text "save v(in) v(xrx.vb) v(xrx.xdcr.vg) v(xrx.xdcr.g) v(xrx.n1) v(xrx.n2) v(xrx.vtrim) v(out) $sink\[ids\]\n"
append text "tran 1n $release 0 10n uic\n"
append text "let offset = v(in) - v(xrx.vb)\nlet sink = $sink\[ids\]\n"
append text "meas tran offset_release find offset at=$release\n"
append text "meas tran sink_release find sink at=$release\n"
append text "wrdata $rundir/release.txt offset sink v(xrx.xdcr.vg) v(xrx.xdcr.g) v(xrx.n1) v(xrx.n2) v(xrx.vtrim) v(out)\n"
append text ".endc\n"
set output [run_deck release $text]

figure sink_release_ua [expr {[value $output sink_release] * 1e6}]
figure in_vb_release_mv [expr {[value $output offset_release] * 1e3}]
