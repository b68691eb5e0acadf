* tidmix start-up: M_gm current 2 us after a 10 us supply ramp, whole circuit, LO static
.include circuits/tidmix_top.spice

* The supply's DC value serves the operating point, which finds the conducting state; the
* transient starts from its PWL value of 0 V and ramps.
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Vss vss 0 0
xtop vdd vss rf_in lo_p lo_n if_p if_n vss vss vss vss vss vss tidmix_top
Rrf rf_in 0 50
Rlop lo_p vdd 50
Rlon lo_n vss 50
Rifp if_p vss 10k
Cifp if_p vss 1p
Rifn if_n vss 10k
Cifn if_n vss 1p

.save v(xtop.vb_gm) i(l.xtop.xls.l1) @m.xtop.xbias.xstart.msky130_fd_pr__nfet_01v8[id] @m.xtop.xbias.xreplica.msky130_fd_pr__nfet_01v8[vth]

* The final value is the conducting operating point at full supply, not the end of the ramped
* record: a bias stuck at zero current would otherwise read as settled leakage with 0 % error.
* A conducting point outside the range of M_gm current at any corner is reported as 100 %.
.control
op
let i_conducting = i(l.xtop.xls.l1)
tran 5n 14u
meas tran i_ramped find i(l.xtop.xls.l1) at=12u
meas tran i_start find @m.xtop.xbias.xstart.msky130_fd_pr__nfet_01v8[id] at=14u
meas tran v_bias find v(xtop.vb_gm) at=14u
meas tran v_threshold find @m.xtop.xbias.xreplica.msky130_fd_pr__nfet_01v8[vth] at=14u
let i_conducting = op1.i_conducting
let gm_current_ma = 1000*i_conducting
let gm_current_ok = (i_conducting ge 2.0m) and (i_conducting le 3.8m)
let settle_error_pct = 100
if gm_current_ok
  let settle_error_pct = 100*abs(i_ramped - i_conducting)/i_conducting
end
let startup_branch_ua = 1e6*i_start
let gm_overdrive_mv = 1000*(v_bias - v_threshold)
print gm_current_ma gm_current_ok settle_error_pct startup_branch_ua gm_overdrive_mv
.endc
.end
