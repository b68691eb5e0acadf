* Inductively degenerated transconductor
.subckt tidmix_gm rfg gate src tail vb vss

* M_gm, 30 fingers of 1.65/0.15 (3.0 mA at 0.21 V overdrive)
xm00 tail gate src vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xm01 tail gate src vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xm02 tail gate src vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xm03 tail gate src vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xm04 tail gate src vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xm05 tail gate src vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xm06 tail gate src vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xm07 tail gate src vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xm08 tail gate src vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xm09 tail gate src vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xm10 tail gate src vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xm11 tail gate src vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xm12 tail gate src vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xm13 tail gate src vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xm14 tail gate src vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xm15 tail gate src vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xm16 tail gate src vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xm17 tail gate src vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xm18 tail gate src vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xm19 tail gate src vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xm20 tail gate src vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xm21 tail gate src vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xm22 tail gate src vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xm23 tail gate src vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xm24 tail gate src vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xm25 tail gate src vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xm26 tail gate src vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xm27 tail gate src vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xm28 tail gate src vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xm29 tail gate src vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88

* C_B, 4 x 1.0 pF
xcb0 rfg gate sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcb1 rfg gate sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcb2 rfg gate sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcb3 rfg gate sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* C_ex, 0.6 pF, most of the input capacitance, sets the real part with Ls
* The input Q is held near 2, so the MIM corner moves the input peak less than the band is wide.
xcex gate src sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* R_B, about 5 kohm at the generator's 1.41 um width
xrb vb gate vss sky130_fd_pr__res_high_po w=1.41 l=20.2

.ends
