# DC restore loop margin: the run's own dc_restore with the loop opened at its hold switches,
# IN loaded as in the channel, in the dark and under average light
source [file join [file dirname [info script]] common.tcl]

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# dc_restore from the supplied netlist, continuation lines joined
set cell {}
set inside 0
foreach line [split [string map {"\n+" " "} [slurp [need_env SIGNOFF_NETLIST]]] \n] {
    if {[regexp -nocase {^\s*\.subckt\s+dc_restore\s} $line]} { set inside 1 }
    if {$inside} { lappend cell $line }
    if {$inside && [regexp -nocase {^\s*\.ends} $line]} { break }
}
if {![llength $cell] || ![regexp -nocase {^\s*\.ends} [lindex $cell end]]} {
    error "no complete dc_restore subcircuit in the netlist"
}

# The cut goes between the second stage's output VG and the two hold switches that it feeds.
# An inductor closes it for DC and a capacitor drives the switch side.
set cut {}
set found 0
foreach line $cell {
    set words [regexp -all -inline {\S+} $line]
    if {[regexp -nocase {^\.subckt$} [lindex $words 0]]} {
        lset words 1 dc_restore_cut
        lappend words VG VGX
    } elseif {[llength $words] > 5 && [string match -nocase x* [lindex $words 0]]
              && [lsearch -nocase {CALB CALT} [lindex $words 2]] >= 0
              && [string match -nocase *mos* [lindex $words 5]]} {
        foreach k {1 3} {
            if {[string equal -nocase [lindex $words $k] VG]} {
                lset words $k VGX
                incr found
            }
        }
    }
    lappend cut [join $words]
}
if {$found != 2} {
    error "dc_restore has $found hold switch ends on VG, expected exactly two"
}

set levels {0 2e-6 50e-6}
set text [deck_head "DC restore loop, cpd $cpd"]
append text [join $cut \n] "\n"
append text "xbias vdda vssa iblna ibeq ibbuf ibstep ibpre iblvl ibdcr bias\n"
foreach name {ibeq ibbuf ibpre iblvl} {
    append text "xd$name $name $name vssa vssa sg13_lv_nmos w=2u l=1u ng=1 m=1\n"
}
append text "xlna in n1 iblna vdda vssa rst_n vb lna\nxwin in vssa cparasitic c=10f\nxwn1 n1 vssa cparasitic c=20f\n"
append text "xstep in vref step cal_on ibstep vdda vssa step_source\n"
append text "xdcr in vb ibdcr rst_n cal_on vdda vssa vg vgx dc_restore_cut\n"
append text "lcut vg vgx 1e9\nccut drive vgx 1\nvdrive drive 0 dc 0 ac 1\n"
append text [diode {{iph}}] "vlight light 0 0\n"
append text ".param iph=0 running=1\n"
append text "vrst rstsrc 0 {running * vddd}\nrrst rstsrc rst_n 300\n"
foreach name {cal_on step} {
    append text "v$name ${name}src 0 0\nr$name ${name}src $name 300\n"
}
# The sink, the one MOS whose gate is G, as a probe path of the instance below
set sink {}
foreach line $cut {
    if {[regexp -nocase {^\s*(x\S+)\s+\S+\s+G\s+\S+\s+\S+\s+(sg13_lv_nmos)\s} $line -> name model]} {
        lappend sink "@n.xdcr.[string tolower $name].n$model"
    }
}
if {[llength $sink] != 1} { error "dc_restore has [llength $sink] NMOS gates on G, expected exactly one" }
append text ".control\n"
set echoes {}
foreach {mode running currents} [list run 1 $levels reset 0 {0 50e-6}] {
    append text "alterparam running = $running\n"
    foreach current $currents {
        set tag ${mode}_[format %g [expr {$current * 1e6}]]
        append text "alterparam iph = $current\nreset\nop\n"
        append text "let sink = $sink\[ids\]\nset sink_$tag = \"\$&sink\"\n"
        append text "let offset = v(in) - v(vb)\nset offset_$tag = \"\$&offset\"\n"
        lappend echoes "echo \"sink_${tag}_ua = \$sink_$tag\"" "echo \"offset_${tag}_v = \$offset_$tag\""
        append text "ac dec 20 1 100meg\nlet loop = -v(vg) / v(vgx)\n"
        append text "let loopmag = abs(loop)\nlet loopphase = cph(loop) * 180 / pi\n"
        append text "wrdata $rundir/loop_$tag.txt loopmag loopphase\n"
    }
}
# Echoed last, because ngspice's notes on stderr can land inside a line echoed between analyses
append text [join $echoes \n] "\n.endc\n"
set output [run_deck restore_loop $text]

# Margin and crossover where the loop gain crosses 1. In the dark, and below the light that the
# loop leaves at IN (about 2 uA at fast_hot), the sink is off and the loop gain stays below 1,
# so such a case gives its peak gain instead.
set margins {}
set crossovers {}
foreach {mode currents} [list run $levels reset {0 50e-6}] {
    foreach current $currents {
        set tag ${mode}_[format %g [expr {$current * 1e6}]]
        lassign [measure::read_columns [file join $rundir loop_$tag.txt]] freqs mags - phases
        lassign [measure::sweep $freqs $mags] logs gains
        figure sink_${tag}_ua [expr {[value $output sink_${tag}_ua] * 1e6}]
        figure offset_${tag}_mv [expr {[value $output offset_${tag}_v] * 1e3}]
        set peak [tcl::mathfunc::max {*}$gains]
        if {$current == 0 && $mode eq "run"} { set dark $peak }
        if {$peak < 0.0} {
            figure gain_${tag}_db $peak
            continue
        }
        set crossing [measure::falling_through $logs $gains [lindex $logs 0] 0.0]
        set margin [measure::phase_margin $freqs $mags $phases]
        figure phase_margin_${tag}_deg $margin
        figure crossover_${tag}_khz [expr {10.0 ** $crossing / 1e3}]
        if {$mode eq "run"} {
            lappend margins $margin
            lappend crossovers [expr {10.0 ** $crossing / 1e3}]
        }
    }
}
if {![llength $margins]} { error "the loop gain crosses 1 at no light level" }
figure phase_margin_deg [tcl::mathfunc::min {*}$margins]
figure crossover_khz [tcl::mathfunc::max {*}$crossovers]
figure dark_loop_gain_db $dark
