* bench LO: 0-to-vdd differential pulse pair at 2.40 GHz with 30 ps edges
.param lo_period = {1/2.4e9}
Vlop lo_p_source 0 pulse(0 {vdd} 0 30p 30p {lo_period/2-30p} {lo_period})
Vlon lo_n_source 0 pulse({vdd} 0 0 30p 30p {lo_period/2-30p} {lo_period})
