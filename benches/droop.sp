* tidmix droop: conversion gain at 1, 20, 40, 60 and 80 MHz IF from one transient of the whole chain
.include circuits/tidmix_top.spice
.include benches/fixture.inc
.include benches/lo_running.inc

* five tones above the LO, -50 dBm available each, all coherent in a 1 us window
Vrf1 rf_source rf_2 0 sin(0 2m 2.401g)
Vrf2 rf_2 rf_3 0 sin(0 2m 2.420g)
Vrf3 rf_3 rf_4 0 sin(0 2m 2.440g)
Vrf4 rf_4 rf_5 0 sin(0 2m 2.460g)
Vrf5 rf_5 0 0 sin(0 2m 2.480g)

* KLU solves the same matrices about a tenth faster than the default sparse solver. reltol stays at
* the configuration's 1e-4: at 1e-3 the droop read 0.38 dB at ss_cold against 0.41 dB.
.options klu
.save v(if_p) v(if_n) v(rf_in)
* A 5 ps cap: at 10 ps the droop read 0.05 dB low at ss_cold against a 2 ps run, and 5 ps costs
* about the same time.
.tran 1p 1.1u 98n 5p
.control
run
wrdata droop.data v(if_p)-v(if_n) v(rf_in)
.endc
.end
