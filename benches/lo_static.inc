* LO held with lo_p high and lo_n low, so one switch conducts as in operation
Vlop lo_p_source 0 {vdd}
Vlon lo_n_source 0 0
