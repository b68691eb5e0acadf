* Lumped coil, Q = 8 at 2.4 GHz
.subckt tidmix_coil a b l=7n
L1 a mid {l}
R1 mid b {2*3.141592653589793*2.4e9*l/8}
.ends
