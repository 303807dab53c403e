# The channel model's parameters from block runs at the corner, then the model against the
# transistors at 10 MHz and the code that the model calibrates to
source [file join [file dirname [info script]] common.tcl]
source [file join $root tcl fit.tcl]

set pi [expr {acos(-1.0)}]
set fit_codes {8 24}
set bank_codes {0 15 30}
set f_diode [expr {$cpd > 1e-12 ? 240e6 : 480e6}]

# Complex ratio of two wrdata column pairs
proc ratio {columns numerator denominator} {
    set reals {}
    set imags {}
    foreach ar [lindex $columns $numerator] ai [lindex $columns $numerator+1] \
            br [lindex $columns $denominator] bi [lindex $columns $denominator+1] {
        set norm [expr {$br * $br + $bi * $bi}]
        lappend reals [expr {($ar * $br + $ai * $bi) / $norm}]
        lappend imags [expr {($ai * $br - $ar * $bi) / $norm}]
    }
    return [list $reals $imags]
}

# Channel at the fit codes
set text [deck_head "channel at codes $fit_codes for the model, cpd $cpd"]
append text [channel] [diode] [idle_controls] [static_code]
append text ".param code=[lindex $fit_codes 0]\nvlight light 0 dc 0 ac 1\n.control\n"
append text "save v(in) v(xrx.n1) v(xrx.n2) v(out) v(xrx.src)\nop\n"
append text "let v_in = v(in)\nlet v_src = v(xrx.src)\necho \"v_in = \$&v_in\"\necho \"v_src = \$&v_src\"\n"
append text "let gm3 = [find_mos eq N1 {N2 SRC}]\[gm\]\necho \"gm3 = \$&gm3\"\n"
foreach code $fit_codes {
    append text "alterparam code = $code\nreset\nac dec 40 100k 1g\n"
    append text "wrdata $rundir/nodes$code.txt v(in) v(xrx.n1) v(xrx.n2) v(out)\n"
}
append text ".endc\n"
set output [run_deck channel $text]
set v_in [value $output v_in]
set v_src [value $output v_src]
set gm3 [value $output gm3]

# The bank alone at SRC's level, and the step source alone into IN's level
set text [deck_head "bank and step source for the model, cpd $cpd"]
append text "vsrc src 0 dc $v_src ac 1\n"
append text "xbank src [thermometer] vdda vssa ceq_bank\n" [static_code]
append text "xbias vdda vssa iblna ibeq ibbuf ibstep ibpre iblvl ibdcr bias\n"
append text "vin in 0 $v_in\n"
append text "xstep in vref step cal_on ibstep vdda vssa step_source\n"
append text ".param code=0 stepping=0\n"
append text "vcal cal_onsrc 0 {vddd}\nrcal cal_onsrc cal_on 300\n"
append text "vstep stepsrc 0 {stepping * vddd}\nrstep stepsrc step 300\n"
append text ".control\n"
foreach code $bank_codes {
    append text "alterparam code = $code\nreset\nac lin 1 10meg 10meg\n"
    append text "let c_bank = -imag(i(vsrc)) / (2 * pi * 10e6)\necho \"c_bank$code = \$&c_bank\"\n"
}
foreach stepping {0 1} {
    append text "alterparam stepping = $stepping\nreset\nop\nlet i_in = i(vin)\necho \"i_in$stepping = \$&i_in\"\n"
}
append text ".endc\n"
set output [run_deck blocks $text]

# Bank: C_PAR + C_MIN RATIO^code from three codes
lassign [lmap code $bank_codes {value $output c_bank$code}] c0 c15 c30
set ratio [expr {(($c30 - $c15) / ($c15 - $c0)) ** (1.0 / 15.0)}]
set c_min [expr {($c15 - $c0) / ($ratio ** 15 - 1.0)}]
set c_par [expr {$c0 - $c_min}]
proc bank {code} { return [expr {$::c_par + $::c_min * $::ratio ** $code}] }
set i_step [expr {[value $output i_in1] - [value $output i_in0]}]

# Input section, with the bench diode's roll-off divided out (LIGHT is 1 V per uA). R_in ends
# on V_B, where M1R's 1/gm and CVB have their corner near 10 MHz, so a single pole would fold
# V_B's node into C_IN differently for each diode.
set columns [measure::read_columns [file join $rundir nodes[lindex $fit_codes 0].txt]]
set freqs [lindex $columns 0]
set reals {}
set imags {}
foreach f $freqs re [lindex $columns 1] im [lindex $columns 2] {
    set x [expr {$f / $f_diode}]
    lappend reals [expr {($re - $im * $x) * 1e6}]
    lappend imags [expr {($im + $re * $x) * 1e6}]
}
lassign [fit::input_section $freqs $reals $imags 1e6 60e6] c_t r_h r_v c_v
set c_in [expr {$c_t - $cpd}]

# A1 from IN to N1, and the buffer from N2 to OUT
lassign [fit::rational $freqs {*}[ratio $columns 4 1] 0 1 1e6 300e6] numerator denominator
set a1 [expr {-[lindex $numerator 0]}]
set tau_1 [lindex $denominator 1]
lassign [fit::rational $freqs {*}[ratio $columns 10 7] 0 2 1e6 1e9] numerator denominator
set a3 [lindex $numerator 0]
lassign [lrange $denominator 1 2] b3_1 b3_2

# Equalizer from N1 to N2 at each fit code: the zero's time constant R_eq C_eq and the poles'
# tau_2 + R_eq C_eq / G, G = 1 + gm3 R_eq. The fit stays inside the flatness band, because
# above it the cascode and the SRC node add poles that a wider fit would fold into the zero.
# The source pole lies far above the band, so G comes from M3's gm at the operating point.
set gains {}
foreach code $fit_codes {
    set columns [measure::read_columns [file join $rundir nodes$code.txt]]
    lassign [fit::rational $freqs {*}[ratio $columns 7 4] 1 1 1e6 40e6] numerator denominator
    lappend gains [expr {-[lindex $numerator 0]}]
    set tau_zero($code) [expr {[lindex $numerator 1] / [lindex $numerator 0]}]
    set first($code) [lindex $denominator 1]
}
lassign $fit_codes low high
set a2 [expr {([lindex $gains 0] + [lindex $gains 1]) / 2.0}]
set r_eq [expr {($tau_zero($high) - $tau_zero($low)) / ([bank $high] - [bank $low])}]
set c_src [expr {$tau_zero($low) / $r_eq - [bank $low]}]
set g_eq [expr {1.0 + $gm3 * $r_eq}]
set tau_2 [expr {($first($low) + $first($high) - ($tau_zero($low) + $tau_zero($high)) / $g_eq) / 2.0}]
foreach {name number} [list r_eq $r_eq g_eq $g_eq tau_2 $tau_2 c_in $c_in] {
    if {$number <= 0.0} { error "fitted $name is $number, not positive" }
}

# The DC-restore loop under average light, as it sits at IN with the input stage and the idle
# step source. VSINK carries the loop's own current, so that no probe needs a device name.
set dcr_light 20e-6
set text [deck_head "dc restore loop for the model, $dcr_light A of light, cpd $cpd"]
append text "xbias vdda vssa iblna ibeq ibbuf ibstep ibpre iblvl ibdcr bias\n"
append text "xlna in n1 iblna vdda vssa rst_n vb lna\n"
append text "vsink in sink 0\nxdcr sink vb ibdcr rst_n cal_on vdda vssa dc_restore\n"
append text "xstep in vref step cal_on ibstep vdda vssa step_source\n"
append text [diode $dcr_light] [idle_controls] "vlight light 0 dc 0 ac 1\n"
append text ".control\nop\nlet i_sink = i(vsink)\necho \"i_sink = \$&i_sink\"\n"
append text "ac dec 20 10 100k\nwrdata $rundir/dc_restore.txt v(in)\n.endc\n"
set output [run_deck dc_restore $text]

# Offset current, the light that passes the sink, and the loop's corner from light to IN
set i_os [expr {$dcr_light - [value $output i_sink]}]
if {$i_os <= 0.0 || $i_os > $dcr_light / 2.0} {
    error "the DC-restore loop sinks [value $output i_sink] A of $dcr_light A"
}
lassign [measure::read_columns [file join $rundir dc_restore.txt]] freqs reals imags
set f_hp [lindex [fit::high_pass $freqs $reals $imags 10.0 100e3] 1]

# Parameters for the model
set parameters [list R_H $r_h R_V $r_v C_V $c_v C_IN $c_in A1 $a1 TAU_1 $tau_1 A2 $a2 R_EQ $r_eq \
    C_SRC $c_src C_PAR $c_par C_MIN $c_min RATIO $ratio G_EQ $g_eq TAU_2 $tau_2 A3 $a3 B3_1 $b3_1 \
    B3_2 $b3_2 I_STEP $i_step F_HP $f_hp I_OS $i_os]
set package [file join $rundir rx_params.sv]
set handle [open $package w]
puts $handle "// Generated by bench/model.tcl from block runs at corner [need_env SIGNOFF_CORNER],\
    [need_env SIGNOFF_TEMP] C, cpd $cpd, DC restore at [format %g [expr {$dcr_light * 1e6}]] uA,\
    copied to model/ by make model-params; do not edit"
puts $handle "`timescale 1ns/1ps"
puts $handle "package rx_params;"
foreach {name number} $parameters {
    puts $handle "  localparam real $name = [format %.6e $number];"
    figure [string tolower $name] $number
}
puts $handle "endpackage"
close $handle

# The model with the sequencer: calibration, then a 10 MHz tone at the code it holds
set vvp [file join $rundir rx_model_tb.vvp]
exec iverilog -g2012 -Wall -s rx_model_tb -o $vvp $package [file join $root model rx_model.sv] \
    [file join $root rtl cal_seq.sv] [file join $root model rx_model_tb.sv] 2>@1
set tone [file join $rundir model_tone.txt]
set output [exec vvp -n $vvp +cpd=$cpd +tone=$tone 2>@1]
puts $output
set code [expr {int([value $output code])}]
lassign [measure::read_columns $tone] times outs
set zt_model [expr {20.0 * log10([measure::tone_amplitude $times $outs 10e6 10] / 1e-6)}]

# The transistors at the same code
set result [run_codes "channel at the model's code $code, cpd $cpd" check [list $code]]
set zt_transistors [dict get $result $code zt]

figure code $code
figure best_code [value $output best_code]
figure flatness_db [value $output flatness_db]
figure zt_10meg_dbohm $zt_model
figure zt_analytic_dbohm [value $output zt_analytic_dbohm]
figure zt_transistors_dbohm $zt_transistors
figure zt_error_db [expr {abs($zt_model - $zt_transistors)}]
