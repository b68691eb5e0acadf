* tidmix load: R_L, C_L and R_f per side
.subckt tidmix_load vdd vss out_p out_n if_p if_n

* R_L, four 1 kohm units per side, interleaved in layout between two dummies
* strapped to vss at both ends, which LVS drops
xrlp1 vdd out_p vss sky130_fd_pr__res_high_po w=5.73 l=16.35 $ 1k unit, widest for matching
xrlp2 vdd out_p vss sky130_fd_pr__res_high_po w=5.73 l=16.35 $ 1k unit
xrlp3 vdd out_p vss sky130_fd_pr__res_high_po w=5.73 l=16.35 $ 1k unit
xrlp4 vdd out_p vss sky130_fd_pr__res_high_po w=5.73 l=16.35 $ 1k unit
xrln1 vdd out_n vss sky130_fd_pr__res_high_po w=5.73 l=16.35 $ 1k unit
xrln2 vdd out_n vss sky130_fd_pr__res_high_po w=5.73 l=16.35 $ 1k unit
xrln3 vdd out_n vss sky130_fd_pr__res_high_po w=5.73 l=16.35 $ 1k unit
xrln4 vdd out_n vss sky130_fd_pr__res_high_po w=5.73 l=16.35 $ 1k unit

* C_L
xclp out_p vdd sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ ~75 fF, LO ripple vs droop
xcln out_n vdd sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ ~75 fF

* R_f, two 95 ohm units per side
xrfp1 out_p if_p vss sky130_fd_pr__res_high_po w=5.73 l=0.8 $ 47 ohm pair, pole >3 GHz with 1 pF
xrfp2 out_p if_p vss sky130_fd_pr__res_high_po w=5.73 l=0.8
xrfn1 out_n if_n vss sky130_fd_pr__res_high_po w=5.73 l=0.8
xrfn2 out_n if_n vss sky130_fd_pr__res_high_po w=5.73 l=0.8
.ends tidmix_load
