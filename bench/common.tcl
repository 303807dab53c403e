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

# Largest time step of the calibration transients. A held tail comes out about 1.7 % low at
# 0.2 ns and 5 % low at 0.5 ns against 0.1 ns (704 uV at tt), an error in scale that leaves the
# sign of each decision alone; make reltol-check repeats the decisions at 0.05 ns and reltol 1e-5.
set max_step [expr {[info exists ::env(MAX_STEP)] ? $::env(MAX_STEP) : "0.3n"}]
set cpd [need_env SIGNOFF_CPD]
set vddd [need_env SIGNOFF_VDDD]

# Deck head: kit models, cells, channel and the bench parts around it
proc deck_head {title {supply "{vdd}"}} {
    global root cpd vddd
    set text "* $title\n"
    append text ".include [need_env SIGNOFF_HEADER]\n"
    append text ".include [need_env SIGNOFF_NETLIST]\n"
    append text ".include $root/spice/rx_channel.spice\n"
    append text ".include $root/bench/photodiode.spice\n"
    append text ".param vddd=$vddd cpd=$cpd\n"
    # The held sample and storage capacitors float with every switch open, so each node
    # gets 100 GOhm to ground; without it the operating point falls back to a transient.
    # 1 TOhm was too weak once the level servo's 60 nA nodes joined at slow_cold.
    append text ".options rshunt=1e11\n"
    append text "vdda vdda 0 $supply\n"
    append text "vssa vssa 0 0\n"

    # VREF from the microcontroller, behind its own output resistance
    append text "vref vrefsrc 0 0.6\n"
    append text "rvref vrefsrc vref 2k\n"

    # ADC load, 2 pF of MIM
    append text "xadc out vssa cap_cmim w=36.5u l=36.5u m=1\n"
    return $text
}

# T0 to T30 as the benches name them
proc thermometer {} {
    set nets {}
    for {set k 0} {$k < 31} {incr k} { lappend nets t$k }
    return [join $nets]
}

# Channel instance with its control nets named as the ports
proc channel {} {
    return "xrx in out vref cal_on az step er lr ef lf sela selb join latch [thermometer] comp rst_n vdda vssa rx_channel\n"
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

# Reset released, for the benches that run no sequencer
proc reset_released {} {
    return "vrst rstsrc 0 {vddd}\nrrst rstsrc rst_n 300\n"
}

# Held-low controls for the benches that leave calibration idle
proc idle_controls {} {
    set text [reset_released]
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
        if {[regexp {^\s*(Error|ERROR|Fatal)\y|Timestep too small|simulation\(s\) aborted|no such vector} $line]} {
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

# .ac runs of the channel at the given codes: returns a dict with the flatness and gain of each
proc run_codes {title name codes {celsius ""}} {
    global rundir
    set text [deck_head $title]
    # The header sets the corner's .temp, and a later .temp overrides it where .options temp does not
    if {$celsius ne ""} { append text ".temp $celsius\n" }
    append text [channel] [diode] [idle_controls] [static_code]
    append text ".param code=16\nvlight light 0 dc 0 ac 1\n"
    append text ".control\n"
    foreach code $codes {
        append text "alterparam code = $code\nreset\nac dec 40 100k 1g\n"
        append text "let mag = abs(v(out)) * 1e6\nwrdata $rundir/ac_$name$code.txt mag\n"
    }
    append text ".endc\n"
    run_deck $name $text

    set result [dict create]
    foreach code $codes {
        lassign [measure::read_columns [file join $rundir ac_$name$code.txt]] freqs mags
        dict set result $code flat [measure::flatness_db $freqs $mags 10e6 200e3 40e6]
        dict set result $code zt [measure::gain_db_at $freqs $mags 10e6]
        dict set result $code freqs $freqs
        dict set result $code mags $mags
    }
    return $result
}

# The flattest code in two passes, every fourth code and then those around the best,
# plus any codes that the bench needs anyway
proc search_codes {title {extra {}} {celsius ""}} {
    set tag [expr {$celsius eq "" ? "" : "_$celsius"}]
    set codes [lsort -integer -unique [concat [measure::coarse_codes 31] $extra]]
    set result [run_codes "$title, coarse pass" search_coarse$tag $codes $celsius]
    set fine [measure::refine_codes [best_of $result] 31 $codes]
    if {[llength $fine] > 0} {
        set result [dict merge $result [run_codes "$title, fine pass" search_fine$tag $fine $celsius]]
    }
    return $result
}

# Flattest of the codes that were run, the lower code on a tie
proc best_of {sweep} {
    set codes [lsort -integer [dict keys $sweep]]
    set flats [lmap code $codes {dict get $sweep $code flat}]
    return [lindex $codes [measure::best_code $flats]]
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
    set text [reset_released]
    append text [control_pwl cal_on [list [list 1 [expr {$base + 14}]]]]
    append text [control_pwl az {{7 11}}]
    foreach {name from to} {step 2 7 er 2 3 lr 3 6 ef 7 8 lf 8 11 sela 2 11 selb 2 11 join 11 13 latch 12 13} {
        append text [control_pwl $name [list [list [expr {$base + $from}] [expr {$base + $to}]]]]
    }
    return [list $text [expr {($base + 13) * 50e-9}]]
}

# A MOS instance of a cell by its gate and its two channel nets, from the supplied netlist, so
# that probes also find a finger of an extracted layout, where devices are renumbered. The
# result is the probe path prefix of the device in the channel instance xrx, such as
# @n.xrx.xeq.xm3.nsg13_lv_nmos.
proc find_mos {cell gate ends} {
    set handle [open [need_env SIGNOFF_NETLIST]]
    set text [string map {"\n+" " "} [read $handle]]
    close $handle
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+$cell\\s" $line]} { set inside 1; continue }
        if {!$inside} { continue }
        if {[regexp -nocase {^\s*\.ends} $line]} { break }
        if {[regexp -nocase {^\s*(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(sg13_lv_[np]mos)\s} $line -> name drain g source model]
                && [string equal -nocase $g $gate]
                && [lsort [string tolower [list $drain $source]]] eq [lsort [string tolower $ends]]} {
            return "@n.xrx.[dict get {bias xbias lna xlna dc_restore xdcr eq xeq level xlevel buffer xbuf} $cell].[string tolower $name].n[string tolower $model]"
        }
    }
    error "no MOS with gate $gate between $ends in $cell"
}

# ngspice lines that echo a device's saturation margin, |vds| - vdss, as NAME = value
proc mos_margin {name probe} {
    return "let margin = abs($probe\[vds\]) - $probe\[vdss\]\necho \"$name = \$&margin\"\n"
}

# Devices whose saturation the level rows hold: the buffer's input pair and output PMOS, the
# equalizer's M3, and the sink with its cascode
proc level_devices {} {
    return [list pair_m1 [find_mos buffer INP {F1 TAIL}] pair_m2 [find_mos buffer INN {F2 TAIL}] \
        output [find_mos buffer A {OUT VDDA}] m3 [find_mos eq N1 {N2 SRC}] \
        sink [find_mos eq VNS {SK VSSA}] sink_cascode [find_mos eq VCS {SRC SK}]]
}

# ngspice lines that echo each level device's margin as PREFIX_NAME_margin, and the sink's output
# resistance over R_eq as PREFIX_sink_ro_ratio. R_eq's current is M3's less the sink's.
proc level_probes {prefix} {
    set text ""
    foreach {name probe} [level_devices] {
        append text [mos_margin ${prefix}_${name}_margin $probe]
    }
    set sink [find_mos eq VNS {SK VSSA}]
    set cascode [find_mos eq VCS {SRC SK}]
    set m3 [find_mos eq N1 {N2 SRC}]
    append text "let rout = (1 + ($cascode\[gm\] + $cascode\[gmb\]) / $cascode\[gds\]) / $sink\[gds\] + 1 / $cascode\[gds\]\n"
    append text "let req = v(xrx.src) / (abs($m3\[ids\]) - abs($sink\[ids\]))\n"
    append text "let ratio = rout / req\necho \"${prefix}_sink_ro_ratio = \$&ratio\"\n"
    return $text
}

# The least of the named margins that a level_probes run printed
proc least_margin {output prefix names} {
    return [tcl::mathfunc::min {*}[lmap name $names {value $output ${prefix}_${name}_margin}]]
}

# Calibration with the sequencer in the loop, from reset release to the code it holds, under a
# constant average photocurrent. With a supply ramp the run starts from all nodes at zero.
proc calibrate {title release stop {supply "{vdd}"} {light 0}} {
    global root rundir vddd
    set vvp [file join $root build rtl cal_seq.vvp]
    if {![file exists $vvp]} { error "$vvp is missing: run make rtl" }
    file delete [file join $rundir cal_seq.vvp]
    file link -symbolic [file join $rundir cal_seq.vvp] $vvp

    set period 50e-9
    set text [deck_head $title $supply]
    append text [channel] [diode $light]
    append text ".include $root/spice/cal_seq_ctl.spice\n"
    append text "vlight light 0 0\n"
    append text "vclk clksrc 0 pulse(0 {vddd} 0 200p 200p [expr {$period / 2 - 200e-12}] $period)\nrclk clksrc clk 200\n"
    append text "vrst rstsrc 0 pwl(0 0 $release 0 [expr {$release + 200e-12}] {vddd})\nrrst rstsrc rst_n 300\n"
    append text "vcalen cal_en 0 {vddd}\n"
    for {set bit 0} {$bit < 5} {incr bit} { append text "vci$bit code_in$bit 0 0\n" }
    append text "xseq clk rst_n cal_en code_in0 code_in1 code_in2 code_in3 code_in4 comp cal_on az step er lr ef lf sela selb join latch [thermometer] code0 code1 code2 code3 code4 cal_done cal_seq_ctl\n"
    append text ".control\n"
    append text "save v(rst_n) v(cal_done) v(code0) v(code1) v(code2) v(code3) v(code4) v(out) v(step) v(comp) v(latch) v(xrx.src) v(xrx.xeq.sk) i(vdda) v(xrx.p) v(xrx.m) v(xrx.xbank.p30)\n"
    append text "tran 0.1n $stop 0 $::max_step[expr {$supply eq "{vdd}" ? "" : " uic"}]\n"
    append text "wrdata $rundir/done.txt v(rst_n) v(cal_done)\n"
    append text "wrdata $rundir/out.txt v(out) v(step) v(comp) v(latch)\n"
    for {set bit 0} {$bit < 5} {incr bit} { append text "meas tran code_bit$bit find v(code$bit) at=[expr {$stop - 1e-9}]\n" }
    append text "meas tran idd_idle avg i(vdda) from=[expr {$stop - 200e-9}] to=$stop\n"
    append text "meas tran src_min min v(xrx.src) from=$release to=$stop\n"
    append text "meas tran sink_drain_min min v(xrx.xeq.sk) from=$release to=$stop\n"
    append text "meas tran off_plate_min min v(xrx.xbank.p30) from=$release to=$stop\n"
    append text "meas tran off_plate_max max v(xrx.xbank.p30) from=$release to=$stop\n"
    append text ".endc\n"
    set output [run_deck calibration $text]

    set code 0
    for {set bit 0} {$bit < 5} {incr bit} {
        if {[value $output code_bit$bit] > $vddd / 2} { incr code [expr {1 << $bit}] }
    }
    lassign [measure::read_columns [file join $rundir done.txt]] time reset - done
    dict set result code $code
    dict set result cal_time [measure::cal_time $time $reset $done [expr {$vddd / 2}]]
    foreach name {idd_idle src_min sink_drain_min off_plate_min off_plate_max} {
        dict set result $name [value $output $name]
    }
    return $result
}

# A calibration's code against the flattest code of the same channel in the dark: prints the code,
# the flattest code, the distance and the flatness at the code
proc code_figures {title calibration} {
    set code [dict get $calibration code]
    set sweep [search_codes $title [list $code]]
    set best [best_of $sweep]
    figure code $code
    figure best_code $best
    figure code_error_lsb [expr {abs($code - $best)}]
    figure flatness_db [dict get $sweep $code flat]
}
