# Calibration after power-up: VDDA ramps from zero in 1 us and RST_N is released as the port table
# allows, 2 us after VDDA is in range, then the code is compared with the flattest code
source [file join [file dirname [info script]] common.tcl]

set ramp 1e-6
# 2 us after the ramp, a quarter period after a rising clock edge
set release [expr {$ramp + 2e-6 + 12.5e-9}]
set supply "pwl(0 0 $ramp {vdd})"
set calibration [calibrate "calibration after a supply ramp, cpd $cpd" $release [expr {$release + 5.3e-6}] $supply]
set code [dict get $calibration code]

set sweep [search_codes "code search, cpd $cpd" [list $code]]
set best [best_of $sweep]
figure code $code
figure best_code $best
figure code_error_lsb [expr {abs($code - $best)}]
figure cal_time_us [expr {[dict get $calibration cal_time] * 1e6}]
figure flatness_db [dict get $sweep $code flat]
