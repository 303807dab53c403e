* rx_channel: the analog receiver channel, leaf cells from xschem

.subckt rx_channel IN OUT VREF CAL_ON AZ STEP ER LR EF LF SELA SELB JOIN LATCH
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30
+ COMP RST_N VDDA VSSA

* bias
xbias VDDA VSSA IBLNA IBEQ IBBUF IBSTEP IBPRE IBLVL IBDCR bias

* signal path
xlna IN N1 IBLNA VDDA VSSA RST_N VB lna
xdcr IN VB IBDCR RST_N CAL_ON VDDA VSSA dc_restore
xeq N1 N2 SRC IBEQ VDDA VSSA RST_N VTRIM eq
xlevel N2 VTRIM IBLVL RST_N CAL_ON VREF VDDA VSSA level
xbank SRC T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25
+ T26 T27 T28 T29 T30 VDDA VSSA ceq_bank
xbuf N2 OUT OUT IBBUF VDDA VSSA buffer

* calibration
xstep IN VREF STEP CAL_ON IBSTEP VDDA VSSA step_source
xsample OUT ER LR EF LF SELA SELB JOIN P M VDDA VSSA sampler
xpre P M OUT AZ CAL_ON PO MO IBPRE VDDA VSSA preamp
xlatch PO MO LATCH COMP VDDA VSSA latch

* estimated wire loads on the nets that leave the drawn blocks; N1 and SRC run inside
* lna, eq and ceq_bank, which abut, so their extracted layouts carry them
xwIN IN VSSA cparasitic c=10f
xwN2 N2 VSSA cparasitic c=20f
xwOUT OUT VSSA cparasitic c=60f
xwP P VSSA cparasitic c=20f
xwM M VSSA cparasitic c=20f
xwPO PO VSSA cparasitic c=10f
xwMO MO VSSA cparasitic c=10f
.ends rx_channel
