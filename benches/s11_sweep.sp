* tidmix s11 sweep: input reflection from 1.8 to 3.0 GHz, lo_p high and lo_n low, coil models included
.include circuits/tidmix_top.spice
.include benches/fixture.inc
.include benches/lo_static.inc

* 1 V EMF behind 50 ohm, so s11 = 2 v(rf_in) - 1
Vrf rf_source 0 dc 0 ac 1

.control
ac lin 121 1.8g 3.0g
let s11 = 2*v(rf_in) - 1
wrdata s11_sweep.data real(s11) imag(s11)
let s11_2g4_db = db(s11[60])
print s11_2g4_db
.endc
.end
