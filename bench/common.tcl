# Shared deck writing and ngspice runs for the receiver benches

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl measure.tcl]

proc need_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set: run this bench through signoff"
    }
    return $::env($name)
}

set rundir [need_env SIGNOFF_DIR]
set cpd [need_env SIGNOFF_CPD]
set vddd [need_env SIGNOFF_VDDD]

# Deck head: kit models, cells, channel and the bench parts around it
proc deck_head {title} {
    global root cpd vddd
    set text "* $title\n"
    append text ".include [need_env SIGNOFF_HEADER]\n"
    append text ".include [need_env SIGNOFF_NETLIST]\n"
    append text ".include $root/spice/rx_channel.spice\n"
    append text ".include $root/bench/photodiode.spice\n"
    append text ".param vddd=$vddd cpd=$cpd\n"
    # The held sample and storage capacitors float with every switch open, so each node
    # gets 1 TOhm to ground; without it the operating point falls back to a transient
    append text ".options rshunt=1e12\n"
    append text "vdda vdda 0 {vdd}\n"
    append text "vssa vssa 0 0\n"

    # VREF from the microcontroller, behind its own output resistance
    append text "vref vrefsrc 0 0.6\n"
    append text "rvref vrefsrc vref 2k\n"

    # ADC load, 2 pF of MIM
    append text "xadc out vssa cap_cmim w=36.5u l=36.5u m=1\n"
    return $text
}

# Channel instance with its control nets named as the ports
proc channel {} {
    set thermo {}
    for {set k 0} {$k < 31} {incr k} { lappend thermo t$k }
    return "xrx in out vref cal_on az step er lr ef lf sela selb join latch [join $thermo] comp vdda vssa rx_channel\n"
}

# Photodiode: iph is its DC photocurrent, light carries the signal (1 V per uA)
proc diode {{iph 0}} {
    return "xpd vdda in light photodiode cpd={cpd} iph=$iph tempc=[need_env SIGNOFF_TEMP]\n"
}

# Static code on T0 to T30, each driven through a logic output resistance
proc static_code {} {
    set text ""
    for {set k 0} {$k < 31} {incr k} {
        append text "vt$k t${k}src 0 {code > $k ? vddd : 0}\nrt$k t${k}src t$k 300\n"
    }
    return $text
}

# Held-low controls for the benches that leave calibration idle
proc idle_controls {} {
    set text ""
    foreach name {cal_on az step er lr ef lf sela selb join latch} {
        append text "v$name ${name}src 0 0\nr$name ${name}src $name 300\n"
    }
    return $text
}

proc run_deck {name text} {
    global rundir
    set deck [file join $rundir $name.sp]
    set handle [open $deck w]
    puts $handle $text
    puts $handle ".end"
    close $handle
    set log [file join $rundir $name.log]
    # d_cosim finds the sequencer's vvp by a relative path, so ngspice runs in the run folder
    if {[catch {exec sh -c "cd '$rundir' && exec ngspice -b '$deck'" >& $log} message]} {
        error "ngspice failed on $name: see $log"
    }
    set handle [open $log]
    set output [read $handle]
    close $handle
    foreach line [split $output \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|no such vector} $line]} {
            error "ngspice on $name: [string trim $line]"
        }
    }
    return $output
}

proc value {output name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $output -> number] || ![string is double -strict $number]} {
        error "no value for $name"
    }
    return $number
}

proc figure {name number} {
    puts "$name = [format %.6g $number]"
}

# The 32-code .ac sweep: returns a dict with the flatness and gain of every code
proc sweep_codes {title} {
    global rundir
    set text [deck_head $title]
    append text [channel] [diode] [idle_controls] [static_code]
    append text ".param code=16\nvlight light 0 dc 0 ac 1\n"
    append text ".control\n"
    for {set code 0} {$code < 32} {incr code} {
        append text "alterparam code = $code\nreset\nac dec 40 100k 1g\n"
        append text "let mag = abs(v(out)) * 1e6\nwrdata $rundir/ac_$code.txt mag\n"
    }
    append text ".endc\n"
    run_deck sweep $text

    set result [dict create]
    for {set code 0} {$code < 32} {incr code} {
        lassign [measure::read_columns [file join $rundir ac_$code.txt]] freqs mags
        dict set result $code flat [measure::flatness_db $freqs $mags 10e6 200e3 40e6]
        dict set result $code zt [measure::gain_db_at $freqs $mags 10e6]
        dict set result $code freqs $freqs
        dict set result $code mags $mags
    }
    return $result
}

proc best_of {sweep} {
    set flats {}
    for {set code 0} {$code < 32} {incr code} { lappend flats [dict get $sweep $code flat] }
    return [measure::best_code $flats]
}

# A registered control as a PWL source: high over the given [first, last) clock cycles
proc control_pwl {name intervals {period 50e-9}} {
    set delay 300e-12
    set edge 200e-12
    set points "0 0"
    foreach interval $intervals {
        lassign $interval first last
        set rise [expr {$first * $period + $delay}]
        set fall [expr {$last * $period + $delay}]
        append points " $rise 0 [expr {$rise + $edge}] {vddd} $fall {vddd} [expr {$fall + $edge}] 0"
    }
    return "v$name ${name}src 0 pwl($points)\nr$name ${name}src $name 300\n"
}

# One decision at a held code: power-up, auto-zero and one trial, as the sequencer runs them
proc trial_controls {} {
    set base 11
    set text ""
    append text [control_pwl cal_on [list [list 1 [expr {$base + 14}]]]]
    append text [control_pwl az {{7 11}}]
    append text [control_pwl step [list [list [expr {$base + 2}] [expr {$base + 7}]]]]
    append text [control_pwl er [list [list [expr {$base + 2}] [expr {$base + 3}]]]]
    append text [control_pwl lr [list [list [expr {$base + 3}] [expr {$base + 6}]]]]
    append text [control_pwl ef [list [list [expr {$base + 7}] [expr {$base + 8}]]]]
    append text [control_pwl lf [list [list [expr {$base + 8}] [expr {$base + 11}]]]]
    append text [control_pwl sela [list [list [expr {$base + 2}] [expr {$base + 11}]]]]
    append text [control_pwl selb [list [list [expr {$base + 2}] [expr {$base + 11}]]]]
    append text [control_pwl join [list [list [expr {$base + 11}] [expr {$base + 13}]]]]
    append text [control_pwl latch [list [list [expr {$base + 12}] [expr {$base + 13}]]]]
    return [list $text [expr {($base + 13) * 50e-9}]]
}
