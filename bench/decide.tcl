# The flattest code, then one step-and-compare trial two codes either side of it
source [file join [file dirname [info script]] common.tcl]

set sweep [search_codes "code search, cpd $cpd"]
set best [best_of $sweep]
figure best_code $best

lassign [trial_controls] controls decided
set correct 0
foreach {offset expected} {-2 1 2 0} {
    set code [expr {min(31, max(0, $best + $offset))}]
    set text [deck_head "one decision at code $code, cpd $cpd"]
    append text [channel] [diode] [static_code] $controls
    append text ".param code=$code\nvlight light 0 0\n"
    append text ".control\nsave v(comp) v(xrx.p) v(xrx.m) v(out)\n"
    append text "tran 0.1n [expr {$decided + 20e-9}] 0 $max_step\n"
    append text "meas tran comp_level find v(comp) at=[expr {$decided - 1e-9}]\n"
    append text "let joined = v(xrx.p) - v(xrx.m)\n"
    append text "meas tran held find joined at=[expr {$decided - 60e-9}]\n"
    append text ".endc\n"
    set output [run_deck decide_$code $text]
    set decision [expr {[value $output comp_level] > $vddd / 2}]
    set name [expr {$offset < 0 ? "below" : "above"}]
    figure held_${name}_uv [expr {[value $output held] * 1e6}]
    figure decision_$name $decision
    if {$decision == $expected && $code != $best} { incr correct }
}
figure decisions_ok [expr {$correct == 2}]
