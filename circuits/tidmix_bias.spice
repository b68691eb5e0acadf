* Bias for the transconductor, squarers and bleed
.subckt tidmix_bias vdd vss vb_gm vb_sq vb_bleed

* beta multiplier, about 50 uA a side
xbeta_pdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ headroom at ss_cold
xbeta_pmirror nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches the diode
xbeta_ndiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for low DIBL
xbeta_nwide0 pbias nbias nsource vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ K = 4
xbeta_nwide1 pbias nbias nsource vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbeta_nwide2 pbias nbias nsource vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbeta_nwide3 pbias nbias nsource vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbeta_r nsource vss vss sky130_fd_pr__res_high_po w=1 l=10 $ sets 50 uA

* start-up
xstart pbias start vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls pbias low until nbias rises
xstart_pullup start vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 1 uA
xstart_sense start nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overrides the pull-up

* threshold-referenced current
* The loop holds vt at the gate voltage that the sense fingers need for the
* small feed current, so about Vth/R flows in xvt_r. This current is nearly flat
* over corners, while the beta multiplier current falls by about 40 % at ss_cold.
xvt_feed sense pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.5 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ 10 uA keeps the sense fingers near threshold
xvt_sense0 sense vt vss vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ M_gm finger, tracks its Vth
xvt_sense1 sense vt vss vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xvt_sense2 sense vt vss vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xvt_sense3 sense vt vss vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xvt_invert pvt sense vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second inversion makes the loop negative
xvt_pdiode pvt pvt vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of the output mirror
xvt_source vt pvt vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of the output mirror
xvt_r vt vss vss sky130_fd_pr__res_high_po w=1 l=119 $ 17 uA at tt
xvt_zero sense comp vss sky130_fd_pr__res_high_po w=1 l=14 $ 5 kohm puts the Miller zero in the left half plane
xvt_comp comp vt sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF Miller, 80 degrees margin

* replica of M_gm, 6 units of the threshold current
xout0 vb_gm pvt vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout1 vb_gm pvt vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout2 vb_gm pvt vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout3 vb_gm pvt vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout4 vb_gm pvt vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout5 vb_gm pvt vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xreplica vb_gm vb_gm vss vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ one M_gm finger, 1/30

* bleed and squarer references
xbleed_sink vb_bleed vb_gm vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 40 uA, I_gm / 75
xbleed_ref vb_bleed vb_bleed vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bleed unit
xsquare_feed0 vb_sq vb_bleed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 12 uA in ten units, I_gm / 250
xsquare_feed1 vb_sq vb_bleed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsquare_feed2 vb_sq vb_bleed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsquare_feed3 vb_sq vb_bleed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsquare_feed4 vb_sq vb_bleed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsquare_feed5 vb_sq vb_bleed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsquare_feed6 vb_sq vb_bleed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsquare_feed7 vb_sq vb_bleed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsquare_feed8 vb_sq vb_bleed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsquare_feed9 vb_sq vb_bleed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsquare_ref0 vb_sq vb_sq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ten squarer units, vb_sq settles well inside 100 ns
xsquare_ref1 vb_sq vb_sq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsquare_ref2 vb_sq vb_sq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsquare_ref3 vb_sq vb_sq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsquare_ref4 vb_sq vb_sq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsquare_ref5 vb_sq vb_sq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsquare_ref6 vb_sq vb_sq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsquare_ref7 vb_sq vb_sq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsquare_ref8 vb_sq vb_sq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsquare_ref9 vb_sq vb_sq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire load
cwire_pbias pbias vss 5f
cwire_nbias nbias vss 5f
cwire_pvt pvt vss 10f
cwire_vt vt vss 5f
cwire_sense sense vss 5f
cwire_vb_gm vb_gm vss 5f
.ends
