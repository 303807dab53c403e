* The level that the level servo holds N2 and OUT at: 0.6 VREF below VDDA, with VREF at 0.6 V.
* The benches that stand a source in for the servo take it from here, so they move together.
.param n2_drop = 0.36
