* tidmix noise: DSB noise figure estimate, RF part from .noise with the switches held, IF part from the load
.include circuits/tidmix_top.spice
.include benches/fixture.inc

* The LO sources start high on lo_p, so the operating point of the small-signal runs holds one
* switch on as in operation, and the transient that measures the conversion gain runs the LO.
.param lo_period = {1/2.4e9}
Vlop lo_p_source 0 pulse({vdd} 0 0 30p 30p {lo_period/2-30p} {lo_period})
Vlon lo_n_source 0 pulse(0 {vdd} 0 30p 30p {lo_period/2-30p} {lo_period})

* 1 V AC EMF for the small-signal runs, and a -50 dBm tone at LO + 40 MHz for the gain
Vrf rf_source rf_tone dc 0 ac 1
Vtone rf_tone 0 0 sin(0 2m 2.44g)

* a second load with the IF bench load, alone, for the noise of R_L and R_f at IF
xload_alone vdd vss alone_out_p alone_out_n alone_if_p alone_if_n tidmix_load
Ralone_p alone_if_p vss 10k noisy=0
Calone_p alone_if_p vss 1p
Ralone_n alone_if_n vss 10k noisy=0
Calone_n alone_if_n vss 1p

* ngspice has no periodic noise analysis. The chain's noise up to the switch drains is referred to
* the RF pin at 2.4 GHz with the switches held, and the source resistor's share comes from a second
* run with that resistor made noiseless. The load's own noise lies at IF and is taken at 40 MHz from
* the second load; tidmix.post refers it to the pin through the measured conversion gain with both
* sidebands of the source. The commutation noise of the switches stays out of this estimate.
.control
noise v(xtop.out_p,xtop.out_n) vrf lin 1 2.4g 2.4g
alter rrf noisy=0
noise v(xtop.out_p,xtop.out_n) vrf lin 1 2.4g 2.4g
alter rrf noisy=1
noise v(alone_if_p,alone_if_n) vrf lin 1 40meg 40meg
ac lin 1 2.4g 2.4g
let rf_chain = noise2.inoise_spectrum^2
let rf_source_density = noise1.inoise_spectrum^2 - rf_chain
let load_out = noise3.onoise_spectrum^2
let pin_per_emf = mag(v(rf_in))
print rf_source_density rf_chain load_out pin_per_emf
save v(if_p) v(if_n) v(rf_in)
tran 1p 66n 38n 5p
wrdata noise.data v(if_p)-v(if_n) v(rf_in)
.endc
.end
