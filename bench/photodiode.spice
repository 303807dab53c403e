* PIN photodiode for 650 nm, bench model with its roll-off and 2qI shot noise

.subckt photodiode CATHODE ANODE LIGHT cpd=2p iph=0 tempc=27
.param fpd={cpd > 1p ? 240meg : 480meg}

* optical signal, 1 V on LIGHT per uA, through the transit-time roll-off
elight lin 0 LIGHT 0 1
rroll lin roll 1k
croll roll 0 {1/(6.2832 * fpd * 1k)}
gph CATHODE ANODE roll 0 1u

* DC photocurrent, with its 2qI as the thermal noise of R = 2kT/(qI) copied across the diode
idc CATHODE ANODE {iph}
rshot shotnode 0 {iph > 0 ? 2 * 8.617e-5 * (tempc + 273.15) / iph : 1e15}
vsense shotnode 0 0
fshot CATHODE ANODE vsense 1

cj CATHODE ANODE {cpd}
.ends photodiode
