# Decision yield of the channel model: repeated calibration with noise at the latch
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here measure.tcl]

set usage "usage: tclsh tcl/decision_yield.tcl sigmas|record -corners NAMES -diodes FARADS\
    \[-sigma-run DIR\] \[-sigma VALUES\] \[-models DIR\] \[-calibrations N\] \[-jobs N\]\
    \[-commit TEXT\] \[-out FILE\] \[-work DIR\]"

proc slurp {path} {
    if {![file isfile $path]} { error "missing input $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc spit {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc diode_name {cpd} {
    set picofarad [expr {$cpd * 1e12}]
    if {abs($picofarad - round($picofarad)) < 1e-9} { return "[format %.1f $picofarad] pF" }
    return "[format %g $picofarad] pF"
}

proc and_list {items} {
    if {[llength $items] < 2} { return [join $items] }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

proc same_diode {a b} {
    return [expr {abs($a / $b - 1.0) < 1e-6}]
}

# Run folders of one bench, named CORNER_cpd_FARADS, as a dict of diode and folder for a corner
proc diode_folders {bench_folder corner} {
    set found [dict create]
    foreach folder [glob -nocomplain -type d -directory $bench_folder ${corner}_cpd_*] {
        if {[regexp "^${corner}_cpd_(\[0-9.e+-\]+)\$" [file tail $folder] -> cpd]
                && [string is double -strict $cpd]} {
            dict set found $cpd $folder
        }
    }
    return $found
}

proc folder_of {bench_folder corner diode what} {
    set matches {}
    dict for {cpd folder} [diode_folders $bench_folder $corner] {
        if {[same_diode $cpd $diode]} { lappend matches $folder }
    }
    if {[llength $matches] != 1} {
        error "[llength $matches] $what runs at $corner with the [diode_name $diode] diode under $bench_folder, expected 1"
    }
    return [lindex $matches 0]
}

# Sigma of every case in uV, with where it came from
proc read_sigmas {} {
    global option

    # Overrides: one number for every case, or CORNER:FARADS=NUMBER for one
    set overrides [dict create]
    foreach token $option(-sigma) {
        if {[regexp {^(\w+):([0-9.e+-]+)=(.*)$} $token -> corner cpd value]} {
            if {$corner ni $option(-corners)} { error "SIGMA names the unknown corner $corner in '$token'" }
            set cases {}
            foreach diode $option(-diodes) {
                if {[string is double -strict $cpd] && [same_diode $cpd $diode]} {
                    lappend cases [list $corner $diode]
                }
            }
            if {![llength $cases]} { error "SIGMA names a diode outside '$option(-diodes)' in '$token'" }
        } else {
            set value $token
            set cases {}
            foreach corner $option(-corners) {
                foreach diode $option(-diodes) { lappend cases [list $corner $diode] }
            }
        }
        if {[catch {measure::number sigma $value} value] || $value < 0} {
            error "SIGMA has '$token', which gives no sigma in uV"
        }
        foreach case $cases { dict set overrides $case $value }
    }

    # Receiver runs of a sign-off build or of signoff sim
    set bench_folder ""
    if {$option(-sigma-run) ne ""} {
        foreach candidate {receiver/spec/receiver spec/receiver} {
            set folder [file join $option(-sigma-run) $candidate]
            if {[file isdirectory $folder]} { set bench_folder $folder; break }
        }
        if {$bench_folder eq ""} {
            error "SIGMA_RUN $option(-sigma-run) has neither receiver/spec/receiver nor spec/receiver"
        }
    }

    set sigmas [dict create]
    foreach corner $option(-corners) {
        foreach diode $option(-diodes) {
            set case [list $corner $diode]
            if {[dict exists $overrides $case]} {
                dict set sigmas $case [list [dict get $overrides $case] SIGMA]
                continue
            }
            if {$bench_folder eq ""} {
                error "no sigma at $corner with the [diode_name $diode] diode: give SIGMA_RUN or SIGMA"
            }
            set log [file join [folder_of $bench_folder $corner $diode receiver] command.log]
            if {![regexp -line {^\s*decision_noise_uv\s*=\s*(\S+)\s*$} [slurp $log] -> value]
                    || [catch {measure::number sigma $value} value] || $value < 0} {
                error "$log gives no decision_noise_uv"
            }
            dict set sigmas $case [list $value $log]
        }
    }
    return $sigmas
}

# Calibrations of one case in a vvp of its own, at most -jobs of them at a time

proc start_case {case} {
    global option cases
    lassign [dict get $cases $case] params sigma
    set name [join $case _]
    set vvp [file join $option(-work) $name.vvp]
    exec iverilog -g2012 -Wall -s rx_model_tb -o $vvp $params [file join $::root model rx_model.sv] \
        [file join $::root rtl cal_seq.sv] [file join $::root model rx_model_tb.sv] 2>@1
    set command [list vvp -n $vvp +calibrations=$option(-calibrations) +cpd=[lindex $case 1] \
        +sigma=[format %.6e [expr {$sigma * 1e-6}]]]
    set pipe [open |[concat $command [list 2>@1]] r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list collect $case $pipe]
    set ::output($case) ""
    incr ::running
}

proc collect {case pipe} {
    append ::output($case) [read $pipe]
    if {![eof $pipe]} { return }
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe} message]} { set ::failure($case) $message }
    incr ::running -1
    set ::finished $case
}

proc run_cases {} {
    global option cases
    set ::running 0
    set waiting [dict keys $cases]
    while {[llength $waiting] || $::running} {
        while {[llength $waiting] && $::running < $option(-jobs)} {
            set waiting [lassign $waiting case]
            start_case $case
        }
        vwait ::finished
    }

    set results [dict create]
    foreach case [dict keys $cases] {
        set name [join $case _]
        spit [file join $option(-work) $name.log] $::output($case)
        if {[info exists ::failure($case)]} {
            error "the calibrations at [join $case { }] failed: see [file join $option(-work) $name.log]"
        }
        foreach {figure variable} {best_code best code_without_noise noiseless} {
            if {![regexp -line "^$figure = (\\d+)\$" $::output($case) -> $variable]} {
                error "the calibrations at [join $case { }] printed no $figure"
            }
        }
        set codes {}
        set seed 0
        foreach line [split $::output($case) \n] {
            if {[regexp {^(\d+) (\d+)$} $line -> number code]} {
                if {$number != [incr seed]} { error "the calibrations at [join $case { }] skip seed $seed" }
                lappend codes $code
            }
        }
        if {[llength $codes] != $option(-calibrations)} {
            error "the calibrations at [join $case { }] gave [llength $codes] codes, expected $option(-calibrations)"
        }
        set shares [measure::code_shares $codes $best]
        dict set results $case [dict merge $shares [dict create best $best noiseless $noiseless]]
    }
    return $results
}

# reStructuredText

proc escape {text} {
    return [string map {\\ \\\\ * \\* ` \\` | \\| _ \\_} $text]
}

proc percent {share} {
    return [format %.1f [expr {$share * 100.0}]]
}

proc write_record {sigmas results} {
    global option

    set sources [lsort -unique [lmap {case sigma} $sigmas { lindex $sigma 1 }]]
    set given [expr {"SIGMA" in $sources}]
    set logs [expr {[llength $sources] - $given}]
    set from {}
    if {$logs} { lappend from "decision_noise_uv of the receiver runs in $option(-sigma-run)" }
    if {$given} { lappend from "SIGMA=\"$option(-sigma)\" on the command line" }
    set text ".. Generated by make decision-yield (tcl/decision_yield.tcl) at commit $option(-commit),\
        from the model bench at [and_list $option(-corners)] in $option(-models), sigma from\
        [join $from { and }]. Do not edit.\n\n"

    set title "Decision noise in the calibration (model)"
    append text "$title\n[string repeat = [string length $title]]\n\n"
    set worst [measure::worst_case $results]
    lassign $worst corner diode
    append text "Each case calibrates the channel model $option(-calibrations) times with the sequencer,\
        seeds 1 to $option(-calibrations), and a Gaussian of rms sigma is added to P - M at every\
        LATCH decision. One calibration without noise comes first. The parameters come from the\
        model bench at the corner and diode, and the flattest code is the model's own. Every calibration counts as it came, misses included.\
        The worst case is $corner with the [diode_name $diode] diode, with\
        [percent [dict get $results $worst beyond_one]] % of the calibrations more than one code\
        from the flattest code.\n\n"

    append text ".. list-table:: Calibrated codes with decision noise, $option(-calibrations) calibrations a case\n"
    append text "   :header-rows: 1\n\n"
    set header {Corner Diode {Sigma (uV)} {Sigma from} {Flattest code} {Code without noise}
        {Calibrated codes (count at code)} {Off by one (%)} {More than one code off (%)}}
    set rows [list $header]
    dict for {case result} $results {
        lassign [dict get $sigmas $case] sigma source
        set counts [lmap {code count} [dict get $result histogram] { format "%d at %d" $count $code }]
        lappend rows [list [escape [lindex $case 0]] [diode_name [lindex $case 1]] [format %.0f $sigma] \
            [escape $source] [dict get $result best] [dict get $result noiseless] [join $counts {, }] \
            [percent [dict get $result off_by_one]] [percent [dict get $result beyond_one]]]
    }
    foreach row $rows {
        set first 1
        foreach cell $row {
            append text [expr {$first ? "   * - " : "     - "}] $cell \n
            set first 0
        }
    }
    spit $option(-out) $text
}

# Options

array set option [list -corners "" -diodes "" -sigma-run "" -sigma "" -models build/decision_yield/model \
    -calibrations 300 -jobs 2 -commit "" -out doc/decision_yield.rst -work build/decision_yield/calibrations]
set mode [lindex $argv 0]
set arguments [lrange $argv 1 end]
if {$mode ni {sigmas record} || [llength $arguments] % 2} { puts stderr $usage; exit 2 }
foreach {name value} $arguments {
    if {![info exists option($name)]} { puts stderr $usage; exit 2 }
    set option($name) $value
}

proc main {} {
    global option mode cases
    if {![llength $option(-corners)] || ![llength $option(-diodes)]} { error "give -corners and -diodes" }
    foreach diode $option(-diodes) {
        if {![string is double -strict $diode] || $diode <= 0} { error "diode '$diode' is not a capacitance" }
    }
    set sigmas [read_sigmas]
    dict for {case sigma} $sigmas {
        puts "sigma [join $case { }]: [lindex $sigma 0] uV from [lindex $sigma 1]"
    }
    if {$mode eq "sigmas"} { return }

    foreach name {-calibrations -jobs} {
        if {![string is integer -strict $option($name)] || $option($name) < 1} {
            error "$name must be a positive integer, not '$option($name)'"
        }
    }
    if {$option(-commit) eq ""} { error "give -commit, the commit that the record ran at" }

    # Parameters of each case from the model bench at its corner and diode
    set cases [dict create]
    set bench_folder [file join $option(-models) spec model]
    foreach corner $option(-corners) {
        foreach diode $option(-diodes) {
            set params [file join [folder_of $bench_folder $corner $diode model] rx_params.sv]
            if {![regexp "^// Generated by bench/model.tcl from block runs at corner $corner," [slurp $params]]} {
                error "$params was not made by the model bench at $corner"
            }
            dict set cases [list $corner $diode] [list $params [lindex [dict get $sigmas [list $corner $diode]] 0]]
        }
    }

    file mkdir $option(-work)
    set start [clock seconds]
    set results [run_cases]
    write_record $sigmas $results
    puts "wrote $option(-out) from [expr {[dict size $results] * $option(-calibrations)}] calibrations\
        in [expr {[clock seconds] - $start}] s"
}

if {[catch main message]} {
    puts stderr "decision_yield.tcl: $message"
    exit 1
}
