# Calibration from reset release with the sequencer in the loop, then the channel at the code it chose
source [file join [file dirname [info script]] common.tcl]

set vvp [file join $root build rtl cal_seq.vvp]
if {![file exists $vvp]} { error "$vvp is missing: run make rtl" }
file delete [file join $rundir cal_seq.vvp]
file link -symbolic [file join $rundir cal_seq.vvp] $vvp

set period 50e-9
set release 200e-9
set stop 5.5e-6

# Calibration transient
set text [deck_head "calibration from reset release, cpd $cpd"]
append text [channel] [diode]
append text ".include $root/spice/cal_seq_ctl.spice\n"
append text "vlight light 0 0\n"
append text "vclk clksrc 0 pulse(0 {vddd} 0 200p 200p [expr {$period / 2 - 200e-12}] $period)\nrclk clksrc clk 200\n"
append text "vrst rstsrc 0 pwl(0 0 $release 0 [expr {$release + 200e-12}] {vddd})\nrrst rstsrc rst_n 300\n"
append text "vcalen cal_en 0 {vddd}\n"
for {set bit 0} {$bit < 5} {incr bit} { append text "vci$bit code_in$bit 0 0\n" }
set thermo {}
for {set k 0} {$k < 31} {incr k} { lappend thermo t$k }
append text "xseq clk rst_n cal_en code_in0 code_in1 code_in2 code_in3 code_in4 comp cal_on az step er lr ef lf sela selb join latch [join $thermo] code0 code1 code2 code3 code4 cal_done cal_seq_ctl\n"
append text ".control\n"
append text "save v(rst_n) v(cal_done) v(code0) v(code1) v(code2) v(code3) v(code4) v(out) v(step) v(comp) v(latch) v(xrx.src) v(xrx.xeq.sk) i(vdda) v(xrx.p) v(xrx.m)\n"
append text "tran 0.1n $stop\n"
append text "wrdata $rundir/done.txt v(rst_n) v(cal_done)\n"
append text "wrdata $rundir/out.txt v(out) v(step) v(comp) v(latch)\n"
for {set bit 0} {$bit < 5} {incr bit} { append text "meas tran code_bit$bit find v(code$bit) at=[expr {$stop - 1e-9}]\n" }
append text "meas tran idd_idle avg i(vdda) from=[expr {$stop - 200e-9}] to=$stop\n"
append text "meas tran src_min min v(xrx.src) from=$release to=$stop\n"
append text "meas tran sink_drain_min min v(xrx.xeq.sk) from=$release to=$stop\n"
append text ".endc\n"
set output [run_deck calibration $text]

set code 0
for {set bit 0} {$bit < 5} {incr bit} {
    if {[value $output code_bit$bit] > $vddd / 2} { incr code [expr {1 << $bit}] }
}
lassign [measure::read_columns [file join $rundir done.txt]] time reset - done
set cal_time [measure::cal_time $time $reset $done [expr {$vddd / 2}]]
set power [expr {-[value $output idd_idle] * $env(SIGNOFF_VDD) * 1e3}]

# The same channel over all 32 codes
set sweep [sweep_codes "code sweep after calibration, cpd $cpd"]
set best [best_of $sweep]
set freqs [dict get $sweep $code freqs]
set mags [dict get $sweep $code mags]

figure code $code
figure best_code $best
figure cal_time_us [expr {$cal_time * 1e6}]
figure code_error_lsb [expr {abs($code - $best)}]
figure flatness_db [dict get $sweep $code flat]
figure flatness_uncal_db [dict get $sweep 16 flat]
figure zt_10meg_dbohm [dict get $sweep $code zt]
figure bw_mhz [expr {[measure::bandwidth $freqs $mags 10e6] / 1e6}]
figure power_mw $power
figure src_min_v [value $output src_min]
figure sink_drain_min_v [value $output sink_drain_min]
