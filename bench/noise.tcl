# Input-referred noise at the flattest code (.noise), and the output noise that the decision sees
source [file join [file dirname [info script]] common.tcl]

set sweep [search_codes "code search, cpd $cpd"]
set best [best_of $sweep]

set text [deck_head "noise at code $best, cpd $cpd"]
append text [channel] [diode] [idle_controls] [static_code]
append text ".param code=$best\nvlight light 0 dc 0 ac 1\n"
append text ".control\nnoise v(out) vlight dec 40 100k 1g\nsetplot noise1\n"
append text "let input_density = inoise_spectrum * 1e-6\n"
append text "wrdata $rundir/inoise.txt input_density\nwrdata $rundir/onoise.txt onoise_spectrum\n.endc\n"
run_deck noise $text

lassign [measure::read_columns [file join $rundir inoise.txt]] freqs density
lassign [measure::read_columns [file join $rundir onoise.txt]] - output_density
figure best_code $best
figure inoise_na [expr {[measure::integrate_noise $freqs $density 1e6 80e6] * 1e9}]

# Estimate only: ngspice transients are noiseless, so the sampled noise comes from .noise
figure out_noise_uv [expr {[measure::integrate_noise $freqs $output_density 1e5 1e9] * 1e6}]
