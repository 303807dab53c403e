# Flatness after a temperature excursion: the flattest code found at one end of the range, taken at the other
source [file join [file dirname [info script]] common.tcl]

set cold -40
set hot 105
set at_cold [search_codes "code search at $cold C, cpd $cpd" {} $cold]
set at_hot [search_codes "code search at $hot C, cpd $cpd" {} $hot]
set best_cold [best_of $at_cold]
set best_hot [best_of $at_hot]

# Each found code at the other temperature, where the search may not have run it
set cold_at_hot [dict get [run_codes "code $best_cold at $hot C" cold_at_hot $best_cold $hot] $best_cold flat]
set hot_at_cold [dict get [run_codes "code $best_hot at $cold C" hot_at_cold $best_hot $cold] $best_hot flat]

figure best_code_cold $best_cold
figure best_code_hot $best_hot
figure flatness_cold_code_hot_db $cold_at_hot
figure flatness_hot_code_cold_db $hot_at_cold
figure flatness_cross_db [expr {max($cold_at_hot, $hot_at_cold)}]
