# Preamplifier noise from .noise of the preamplifier alone

# Input-referred rms of the preamplifier as it stands at the decision: CAL_ON high, AZ open,
# both inputs at OUT's level (VDDA - n2_drop, bench/levels.spice) and the latch on its outputs,
# biased by the channel's own reference. Returns volts, one sample's worth. The auto-zero comes at most
# about 4.5 us before a decision, so noise below 100 kHz cancels between the two samples and
# the band starts there.
proc preamp_noise {} {
    global rundir root
    set text [deck_head "preamplifier noise at the decision"]
    append text "xbias vdda vssa iblna ibeq ibbuf ibstep ibpre iblvl ibdcr bias\n"
    foreach name {iblna ibeq ibbuf ibstep iblvl ibdcr} {
        append text "xd$name $name $name vssa vssa sg13_lv_nmos w=2u l=1u ng=1 m=1\n"
    }
    append text ".include $root/bench/levels.spice\n"
    append text "vlevel level vssa {vdd - n2_drop}\n"
    append text "vdiff p level dc 0 ac 1\n"
    append text "xpre p level level az cal_on po mo ibpre vdda vssa preamp\n"
    append text "xlatch po mo latch comp vdda vssa latch\n"
    foreach {name value} {cal_on {vddd} az 0 latch 0} {
        append text "v$name ${name}src 0 $value\nr$name ${name}src $name 300\n"
    }

    # The coupling capacitors float with AZ open. 100 MOhm to OUT's level sets their DC
    # without noise and puts the high pass near 3 kHz.
    foreach node {xpre.y2p xpre.y2m po mo} {
        append text "rdc[string map {. _} $node] $node level 1e8 noisy=0\n"
    }

    append text ".control\nac lin 1 1meg 1meg\nlet gain = abs(v(po) - v(mo))\nprint gain\n"
    append text "noise v(po,mo) vdiff dec 40 10k 10g 1\nsetplot noise1\n"
    append text "wrdata $rundir/preamp_noise.txt inoise_spectrum onoise_spectrum\n.endc\n"
    set output [run_deck preamp_noise $text]

    # A stage left in reset or out of its range would pass the noise of the stages behind it
    set gain [value $output gain]
    if {$gain < 10.0} {
        error "preamplifier gain at 1 MHz is only $gain"
    }

    lassign [measure::read_columns [file join $rundir preamp_noise.txt]] freqs inoise - onoise
    return [measure::referred_noise $freqs $onoise $inoise 100e3 1e9 1e6]
}
