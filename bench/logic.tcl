# Icarus reset test of the sequencer: the largest count of unknown outputs after reset
set root [file normalize [file join [file dirname [info script]] ..]]
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build logic]}]
file mkdir $folder

set vvp [file join $folder cal_seq_reset_tb.vvp]
exec iverilog -g2012 -Wall -s cal_seq_reset_tb -o $vvp \
    [file join $root rtl cal_seq.sv] [file join $root tests rtl cal_seq_reset_tb.sv] 2>@1
set output [exec vvp -n $vvp 2>@1]
puts $output
if {![regexp -line {^unknown_after_reset = (\d+)$} $output -> unknown]} {
    error "the reset test printed no count"
}
