* tidmix s11: input reflection at 2.4 GHz, lo_p high and lo_n low, coil models included
.include circuits/tidmix_top.spice
.include benches/fixture.inc
.include benches/lo_static.inc

* 1 V EMF behind 50 ohm, so s11 = 2 v(rf_in) - 1
Vrf rf_source 0 dc 0 ac 1

.control
ac lin 1 2.4g 2.4g
let s11_db = db(2*v(rf_in) - 1)
print s11_db
.endc
.end
