* tidmix gm: pin-to-drain transconductance and input match at 2.4 GHz, switch pair on the drain
.include circuits/tidmix_gm.spice
.include circuits/tidmix_coil.spice
.include circuits/tidmix_bias.spice
.include circuits/tidmix_switch.spice
.include circuits/tidmix_corr.spice

Vdd vdd 0 {vdd}
Vss vss 0 0
xbias vdd vss vb_gm vb_sq vb_bleed tidmix_bias

* 1 V EMF behind 50 ohm and the gate coil, so s11 = 2 v(rf_in) - 1
Vrf rf_source 0 dc 0 ac 1
Rrf rf_source rf_in 50
xlg rf_in rfg tidmix_coil l=4.35n
xgm rfg gate src tail vb_gm vss tidmix_gm
xls src vss tidmix_coil l=1.6n

* drain current sensed on its way into the switch pair, lo_p side held on
Vdrain tail tail_switch 0
xsw out_p out_n gp gn tail_switch vdd vss vb_bleed tidmix_switch
Vgp gp 0 {vdd}
Vgn gn 0 0
Rlp vdd out_p 250
Rln vdd out_n 250

* correction array at code 0, which loads the gate through its coupling capacitors
xcorr vdd vss gate vb_sq out_p out_n vss vss vss vss vss vss tidmix_corr

* wire loads of tidmix_top
cwtail tail_switch vss 15f
cwoutp out_p vss 10f
cwoutn out_n vss 10f

.control
set num_threads=1
op
let drain_ma = -1000*i(Vdrain)
ac lin 1 2.4g 2.4g
let gm_pin_ms = 1000*mag(i(Vdrain))/mag(v(rf_in))
let s11_db = db(2*v(rf_in) - 1)
print gm_pin_ms s11_db
print op1.drain_ma
.endc
.end
