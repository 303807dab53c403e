# Sequencer benches in Icarus: the reset test, and the self-checking bench around the channel model
set root [file normalize [file join [file dirname [info script]] ..]]
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build logic]}]
file mkdir $folder

# Reset test
set vvp [file join $folder cal_seq_reset_tb.vvp]
exec iverilog -g2012 -Wall -s cal_seq_reset_tb -o $vvp \
    [file join $root rtl cal_seq.sv] [file join $root tests rtl cal_seq_reset_tb.sv] 2>@1
set output [exec vvp -n $vvp 2>@1]
puts $output
if {![regexp -line {^unknown_after_reset = (\d+)$} $output]} {
    error "the reset test printed no count"
}

# Calibration around the model, with the typical corner's parameters
set vvp [file join $folder cal_seq_model_tb.vvp]
exec iverilog -g2012 -Wall -s cal_seq_model_tb -o $vvp [file join $root model rx_params_tt.sv] \
    [file join $root model rx_model.sv] [file join $root rtl cal_seq.sv] \
    [file join $root tests rtl cal_seq_model_tb.sv] 2>@1
set output [exec vvp -n $vvp 2>@1]
puts $output
if {![regexp -line {^cases = (\d+)$} $output -> cases] || $cases == 0} {
    error "the model bench ran no case"
}
if {![regexp -line {^failures = (\d+)$} $output]} {
    error "the model bench printed no failure count"
}
