* tidmix LO buffer, two identical four-inverter chains
.subckt tidmix_lobuf vdd vss lo_p lo_n gp gn

* chain p
xp1n p1 lo_p vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um for Vth matching, where most of the IM2 arises
xp1p p1 lo_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 um for Vth matching, where most of the IM2 arises
xp2n p2 p1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um for Vth matching, where most of the IM2 arises
xp2p p2 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 um for Vth matching, where most of the IM2 arises
xp3n p3 p2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fanout 2
xp3p p3 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fanout 2
xp4n gp p3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ weak pull-down, high crossing
xp4p gp p3 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ strong pull-up, high crossing

* chain n
xn1n n1 lo_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um for Vth matching, where most of the IM2 arises
xn1p n1 lo_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 um for Vth matching, where most of the IM2 arises
xn2n n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um for Vth matching, where most of the IM2 arises
xn2p n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 um for Vth matching, where most of the IM2 arises
xn3n n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fanout 2
xn3p n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fanout 2
xn4n gn n3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ weak pull-down, high crossing
xn4p gn n3 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ strong pull-up, high crossing
.ends tidmix_lobuf
