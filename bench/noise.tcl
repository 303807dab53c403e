# Input-referred noise at the flattest code (.noise), and the output noise that the decision sees
source [file join [file dirname [info script]] common.tcl]

set sweep [search_codes "code search, cpd $cpd"]
set best [best_of $sweep]

# In the dark, and with 20 uA of average light, whose own shot noise the diode carries
foreach {name current} {noise 0 noise_light 20e-6} {
    set text [deck_head "noise at code $best, cpd $cpd, [format %g [expr {$current * 1e6}]] uA of light"]
    append text [channel] [diode $current] [idle_controls] [static_code]
    append text ".param code=$best\nvlight light 0 dc 0 ac 1\n"
    append text ".control\nnoise v(out) vlight dec 40 100k 1g\nsetplot noise1\n"
    append text "let input_density = inoise_spectrum * 1e-6\n"
    append text "wrdata $rundir/in$name.txt input_density\nwrdata $rundir/on$name.txt onoise_spectrum\n.endc\n"
    run_deck $name $text
}

lassign [measure::read_columns [file join $rundir innoise.txt]] freqs density
lassign [measure::read_columns [file join $rundir onnoise.txt]] - output_density
figure best_code $best
figure inoise_na [expr {[measure::integrate_noise $freqs $density 1e6 80e6] * 1e9}]

# Printed beside it: 20 uA of light, and that light's own 2qI over the same band
lassign [measure::read_columns [file join $rundir innoise_light.txt]] freqs_light density_light
figure inoise_light_na [expr {[measure::integrate_noise $freqs_light $density_light 1e6 80e6] * 1e9}]
figure shot_light_na [expr {sqrt(2.0 * 1.602176634e-19 * 20e-6 * (80e6 - 1e6)) * 1e9}]

# Estimate only: ngspice transients are noiseless, so the sampled noise comes from .noise
figure out_noise_uv [expr {[measure::integrate_noise $freqs $output_density 1e5 1e9] * 1e6}]
