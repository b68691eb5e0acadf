* tidmix noise: DSB noise figure estimate from .noise at 2.4 GHz with the switches held
.include circuits/tidmix_top.spice
.include benches/fixture.inc
.include benches/lo_static.inc
Vrf rf_source 0 dc 0 ac 1

* ngspice has no periodic noise analysis, so the switches are held (lo_p high) and the noise of
* the chain up to the switch drains is referred to the RF pin at 2.4 GHz. The source resistor's
* share comes from a second run with that resistor made noiseless, so F needs no temperature.
.control
noise v(xtop.out_p,xtop.out_n) vrf lin 1 2.4g 2.4g
let total = noise1.inoise_spectrum[0]
alter rrf noisy=0
noise v(xtop.out_p,xtop.out_n) vrf lin 1 2.4g 2.4g
let quiet = noise3.inoise_spectrum[0]
let nf_dsb_db = 10*log10(total/(total-quiet))
print nf_dsb_db
.endc
.end
