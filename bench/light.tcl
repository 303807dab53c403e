# Transimpedance and flatness under average light at the flattest dark code, with the DC restore
# loop taking the light off IN
source [file join [file dirname [info script]] common.tcl]

set sweep [search_codes "code search, cpd $cpd"]
set best [best_of $sweep]

# The rows' levels; make light-plot asks for more through LIGHT_LEVELS
set levels {0 2e-6 20e-6 50e-6}
if {[info exists env(LIGHT_LEVELS)]} { set levels $env(LIGHT_LEVELS) }
if {[lindex $levels 0] != 0} { error "the light levels must start in the dark" }
set sink [find_mos dc_restore G {X SS}]
set text [deck_head "light at code $best, cpd $cpd"]
append text [channel] [diode {{iph}}] [idle_controls] [static_code]
append text ".param code=$best iph=0\nvlight light 0 dc 0 ac 1\n.control\n"
set echoes {}
foreach current $levels {
    set tag [format %g [expr {$current * 1e6}]]
    append text "alterparam iph = $current\nreset\nop\n"
    append text "let sink = $sink\[ids\]\nset sink_$tag = \"\$&sink\"\n"
    append text "let offset = v(in) - v(xrx.vb)\nset offset_$tag = \"\$&offset\"\n"
    lappend echoes "echo \"sink_$tag = \$sink_$tag\"" "echo \"offset_$tag = \$offset_$tag\""
    append text "ac dec 40 100k 1g\nlet mag = abs(v(out)) * 1e6\nwrdata $rundir/ac_light_$tag.txt mag\n"
}
# Echoed last, because ngspice's notes on stderr can land inside a line echoed between analyses
append text [join $echoes \n] "\n.endc\n"
set output [run_deck light $text]

figure best_code $best
set shifts {}
set flats {}
foreach current $levels {
    set tag [format %g [expr {$current * 1e6}]]
    lassign [measure::read_columns [file join $rundir ac_light_$tag.txt]] freqs mags
    set zt [measure::gain_db_at $freqs $mags 10e6]
    set flat [measure::flatness_db $freqs $mags 10e6 200e3 40e6]
    figure zt_${tag}ua_dbohm $zt
    figure flatness_${tag}ua_db $flat
    figure sink_${tag}ua_ua [expr {[value $output sink_$tag] * 1e6}]
    figure offset_${tag}ua_mv [expr {[value $output offset_$tag] * 1e3}]
    if {$current == 0} {
        set dark $zt
    } else {
        lappend shifts [expr {abs($zt - $dark)}]
    }
    lappend flats $flat
}
figure zt_shift_db [tcl::mathfunc::max {*}$shifts]
figure flatness_max_db [tcl::mathfunc::max {*}$flats]
