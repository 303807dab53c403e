# 32-code .ac sweep at the corner: best code and its flatness
source [file join [file dirname [info script]] common.tcl]

set sweep [sweep_codes "code sweep, cpd $cpd"]
set best [best_of $sweep]
for {set code 0} {$code < 32} {incr code} {
    puts [format "code %2d flatness %.3f dB zt %.2f dBOhm" $code [dict get $sweep $code flat] [dict get $sweep $code zt]]
}
figure best_code $best
figure flatness_best_db [dict get $sweep $best flat]
