# Flattest of the 32 codes at the corner and its flatness. The two-pass search can only
# miss the flattest code by reporting a worse one, so the row is judged on the safe side.
source [file join [file dirname [info script]] common.tcl]

set sweep [search_codes "code search, cpd $cpd"]
set best [best_of $sweep]
foreach code [lsort -integer [dict keys $sweep]] {
    puts [format "code %2d flatness %.3f dB zt %.2f dBOhm" $code [dict get $sweep $code flat] [dict get $sweep $code zt]]
}
figure best_code $best
figure flatness_best_db [dict get $sweep $best flat]
