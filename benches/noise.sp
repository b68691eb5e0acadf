* tidmix noise: DSB noise figure estimate from .noise at 2.4 GHz with the switches held
.include circuits/tidmix_top.spice
.include benches/fixture.inc
.include benches/lo_static.inc
Vrf rf_source 0 dc 0 ac 1

* ngspice has no periodic noise analysis, so the switches are held (lo_p high) and the noise of
* the chain up to the switch drains is referred to the RF pin at 2.4 GHz. The source resistor's
* share comes from a second run with that resistor made noiseless, so F needs no temperature.
* The load resistors' noise lies at IF and is filtered by C_L at 2.4 GHz, so this estimate leaves it out.
.control
noise v(xtop.out_p,xtop.out_n) vrf lin 1 2.4g 2.4g
alter rrf noisy=0
noise v(xtop.out_p,xtop.out_n) vrf lin 1 2.4g 2.4g
* input-referred densities in V/sqrt(Hz), with and without the source resistor's noise
let total = noise1.inoise_spectrum^2
let quiet = noise2.inoise_spectrum^2
let nf_dsb_db = 10*log10(total/(total-quiet))
print nf_dsb_db
.endc
.end
