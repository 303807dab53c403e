# Checks the smoke runs of cal_seq_ctl: check_smoke.tcl DIR CODE ?DIR CODE ...?
set failures 0

proc fail {message} {
    global failures
    puts "FAIL $message"
    incr failures
}

# Figures printed as "name = value"
proc figures {path} {
    set result [dict create]
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
        return $result
    }
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set result $name $value
        }
    }
    close $channel
    return $result
}

proc value {values name where} {
    if {![dict exists $values $name]} {
        fail "$where: $name is missing"
        return ""
    }
    return [dict get $values $name]
}

foreach {dir expected} $argv {
    set run [file tail $dir]
    set log [figures [file join $dir ngspice.log]]
    set time [figures [file join $dir time.log]]
    set errors $failures

    set supply [value $log supply_v $run]
    set comp [value $log comp_v $run]
    set done_low [value $log done_low_v $run]
    set done_high [value $log done_high_v $run]
    set cal_time [value $log cal_time_us $run]
    set reset_code [value $log reset_code $run]
    set reset_therm [value $log reset_therm_count $run]
    set code [value $log code_final $run]
    set therm [value $log therm_count $run]
    set user [value $time user_s $run]
    set system [value $time system_s $run]
    if {$failures > $errors} {
        continue
    }

    if {$reset_code != 16 || $reset_therm != 16} {
        fail "$run: code $reset_code and $reset_therm thermometer cells high in reset, expected 16"
    }

    # CAL_DONE rises on the 101st edge after release, 5.025 us plus the bridge delays
    if {$code != $expected} {
        fail "$run: code $code, expected $expected"
    }
    if {$therm != $expected} {
        fail "$run: $therm thermometer cells high, expected $expected"
    }
    if {$done_low > 0.1 * $supply || $done_high < 0.9 * $supply} {
        fail "$run: CAL_DONE is $done_low V before and $done_high V after edge 101"
    }
    if {$cal_time < 5.02 || $cal_time > 5.04} {
        fail "$run: CAL_DONE rose $cal_time us after release, expected 5.025 us"
    }
    if {$failures == $errors} {
        puts [format "PASS %s: COMP %.2f V, code %d, CAL_DONE after %.4f us, %.2f s of CPU" \
                  $run $comp $code $cal_time [expr {$user + $system}]]
    }
}

if {[llength $argv] == 0 || [llength $argv] % 2} {
    fail "expected pairs of a run folder and its code"
}
exit [expr {$failures > 0}]
