* tidmix chain: small-signal conversion gain at 60 and 80 MHz and supply power, LO running
.include circuits/tidmix_top.spice
.include benches/fixture.inc
.include benches/lo_running.inc

* two tones at 2.46 and 2.48 GHz, -50 dBm available each (2 mV EMF peak)
Vrf1 rf_source rf_mid 0 sin(0 2m 2.46g)
Vrf2 rf_mid 0 0 sin(0 2m 2.48g)

* KLU solves the same matrices about a tenth faster than the default sparse solver.
.options klu
.save v(if_p) v(if_n) v(rf_in) i(vdd)
.csparam supply_v={vdd}
.tran 1p 90n 38n 2p
.control
run
meas tran supply_a avg i(vdd) from=40n to=90n
let power_mw = -supply_a*supply_v*1e3
print power_mw
wrdata chain.data v(if_p)-v(if_n) v(rf_in)
.endc
.end
