* tidmix_switch: split of the tail current between out_p and out_n with the LO running
Vdd vdd 0 {vdd}
Vss vss 0 0
xsw out_p out_n gp gn tail vdd vss vb_bleed tidmix_switch

* Bleed held off, so the ideal sink sets exactly the pair's share of the M_gm current at tt.
Vbleed vb_bleed 0 {vdd}
Itail tail vss dc 1.8m

* bench LO through 50 ohm
.param lo_period = {1/2.4e9}
Rgp gp gp_source 50
Rgn gn gn_source 50
Vgp gp_source 0 pulse(0 {vdd} 0 30p 30p {lo_period/2-30p} {lo_period})
Vgn gn_source 0 pulse({vdd} 0 0 30p 30p {lo_period/2-30p} {lo_period})

* R_L and C_L of the load, sensed on the supply side
Vsensep vdd load_p 0
Vsensen vdd load_n 0
Rlp load_p out_p 250
Rln load_n out_n 250
Clp out_p vdd 100f
Cln out_n vdd 100f

.save i(Vsensep) i(Vsensen) v(tail)

.control
tran 0.5p 20n 0 0.5p
meas tran current_p avg i(Vsensep) from=10n to=20n
meas tran current_n avg i(Vsensen) from=10n to=20n
meas tran tail_v avg v(tail) from=10n to=20n
let split_pct = 100*(current_p - current_n)/(current_p + current_n)
let imbalance_pct = abs(split_pct)
let current_p_ma = 1000*current_p
let current_n_ma = 1000*current_n
print split_pct imbalance_pct current_p_ma current_n_ma tail_v
.endc
.end
