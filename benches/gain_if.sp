* tidmix gain against IF: nine tones above the LO from 1 to 150 MHz IF in one transient of the whole chain
.include circuits/tidmix_top.spice
.include benches/fixture.inc
.include benches/lo_running.inc

* -50 dBm available each, all coherent in a 1 us window
Vrf1 rf_source rf_2 0 sin(0 2m 2.401g)
Vrf2 rf_2 rf_3 0 sin(0 2m 2.410g)
Vrf3 rf_3 rf_4 0 sin(0 2m 2.420g)
Vrf4 rf_4 rf_5 0 sin(0 2m 2.440g)
Vrf5 rf_5 rf_6 0 sin(0 2m 2.460g)
Vrf6 rf_6 rf_7 0 sin(0 2m 2.480g)
Vrf7 rf_7 rf_8 0 sin(0 2m 2.500g)
Vrf8 rf_8 rf_9 0 sin(0 2m 2.520g)
Vrf9 rf_9 0 0 sin(0 2m 2.550g)

.save v(if_p) v(if_n) v(rf_in)
* the droop deck's 5 ps cap
.tran 1p 1.1u 98n 5p
.control
run
wrdata gain_if.data v(if_p)-v(if_n) v(rf_in)
.endc
.end
