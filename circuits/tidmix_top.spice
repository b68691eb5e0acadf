* tidmix: the whole mixer with both coils, not drawn as a whole
.subckt tidmix_top vdd vss rf_in lo_p lo_n if_p if_n trim0 trim1 trim2 trim3 trim4 trim5

* bias
xbias vdd vss vb_gm vb_sq vb_bleed tidmix_bias

* transconductor and its coils
xlg rf_in rfg tidmix_coil l=4.35n $ input peak near 2.5 GHz, rising RF tilt against the IF roll-off
xgm rfg gate src tail vb_gm vss tidmix_gm
xls src vss tidmix_coil l=1.6n $ gm Ls / Cin sets the 50 ohm real part

* LO buffers and switching pair
xlobuf vdd vss lo_p lo_n gp gn tidmix_lobuf
xsw out_p out_n gp gn tail vdd vss vb_bleed tidmix_switch

* IM2 correction
xcorr vdd vss gate vb_sq out_p out_n trim0 trim1 trim2 trim3 trim4 trim5 tidmix_corr

* load and IF outputs
xload vdd vss out_p out_n if_p if_n tidmix_load

* estimated wire loads between blocks
cwtail tail vss 15f
cwgp gp vss 8f
cwgn gn vss 8f
cwoutp out_p vss 10f
cwoutn out_n vss 10f
cwifp if_p vss 5f
cwifn if_n vss 5f
.ends tidmix_top
