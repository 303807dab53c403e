# Calibration under 2 uA of constant average light against the flattest code in the dark
source [file join [file dirname [info script]] common.tcl]

# Released a quarter period after a rising clock edge, as in bench/receiver.tcl
set calibration [calibrate "calibration under 2 uA of light, cpd $cpd" 212.5e-9 5.6e-6 "{vdd}" 2e-6]
code_figures "code search in the dark, cpd $cpd" $calibration
