# Average light stepped from dark to 50 uA and back after a calibration in the dark
source [file join [file dirname [info script]] common.tcl]

set release 212.5e-9
set calibration [calibrate "calibration from reset release, cpd $cpd" $release 5.6e-6]
set code [dict get $calibration code]

# Light steps at the calibrated code
# Once CAL_DONE is high the sequencer only reloads its code and holds every control low, so the
# steps run on static sources instead, without the 20 MHz clock that would make milliseconds of
# transient too slow. The light goes through the diode's signal input (1 V per uA).
set light 50
set edge 100e-9
set on 1e-3
set off 21e-3
set stop 41e-3
set step_max 1e-6
set sink @n.xrx.xdcr.xms.nsg13_lv_nmos
set probes "v(xrx.n1) v(out) v(xrx.xdcr.vg) v(xrx.xdcr.g) $sink\[ids\]"

set text [deck_head "light steps at code $code, cpd $cpd"]
append text [channel] [diode {{iph}}] [idle_controls] [static_code]
append text ".param code=$code iph=0\n"
append text "vlight light 0 pwl(0 0 $on 0 [expr {$on + $edge}] $light $off $light [expr {$off + $edge}] 0)\n"
append text ".control\n"

# DC levels in the dark and under the light, the latter as the diode's DC photocurrent
foreach {state current} [list dark 0 light [expr {$light * 1e-6}]] {
    append text "alterparam iph = $current\nreset\nop\n"
    foreach {name vector} [list n1 v(xrx.n1) out v(out) vg v(xrx.xdcr.vg) sink $sink\[ids\]] {
        append text "let level = $vector\necho \"${state}_${name} = \$&level\"\n"
    }
}

append text "alterparam iph = 0\nreset\n"
append text "save $probes\n"
append text "tran 10n $stop 0 $step_max\n"
append text "wrdata $rundir/steps.txt $probes\n"
append text ".endc\n"
set output [run_deck light_step $text]

lassign [measure::read_columns [file join $rundir steps.txt]] time n1 - out - vg - gate - current

# One window for each step, from its edge to the next
proc window {times values from to} {
    set first [lsearch -sorted -real -bisect $times $from]
    set last [lsearch -sorted -real -bisect $times $to]
    return [list [lrange $times $first+1 $last] [lrange $values $first+1 $last]]
}

# Time from the edge until the node stays within 1 % of its level at the end of the window
proc settling {times values from to} {
    lassign [window $times $values $from $to] times values
    if {[catch {measure::settle_time $times $values 0.01} settled]} { return 0 }
    return [expr {$settled - $from}]
}

proc extremes {times values from to} {
    lassign [window $times $values $from $to] - values
    return [list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values] [lindex $values end]]
}

# Largest rate of VG over 20 us, in V per ms
proc slew {times values from to} {
    set count [expr {int(round(($to - $from) / 20e-6))}]
    set interval [expr {($to - $from) / $count}]
    set samples [measure::resample $times $values $from $to $count]
    set fastest 0
    foreach a [lrange $samples 0 end-1] b [lrange $samples 1 end] {
        set fastest [expr {max($fastest, abs($b - $a) / $interval * 1e-3)}]
    }
    return $fastest
}

figure code $code
figure cal_time_us [expr {[dict get $calibration cal_time] * 1e6}]
foreach state {dark light} {
    foreach name {n1 out vg} { figure ${state}_${name}_v [value $output ${state}_$name] }
    figure ${state}_sink_ua [expr {[value $output ${state}_sink] * 1e6}]
}
foreach {name from to} [list on [expr {$on + $edge}] $off off [expr {$off + $edge}] $stop] {
    figure n1_settle_${name}_ms [expr {[settling $time $n1 $from $to] * 1e3}]
    figure out_settle_${name}_ms [expr {[settling $time $out $from $to] * 1e3}]
    lassign [extremes $time $n1 $from $to] low high end
    figure n1_min_${name}_v $low
    figure n1_max_${name}_v $high
    figure n1_end_${name}_v $end
    lassign [extremes $time $out $from $to] low high end
    figure out_min_${name}_v $low
    figure out_max_${name}_v $high
    figure out_end_${name}_v $end
    lassign [extremes $time $vg $from $to] - - end
    figure vg_end_${name}_v $end
    figure vg_slew_${name}_v_per_ms [slew $time $vg $from $to]
}
