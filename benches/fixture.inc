* tidmix_top with its supply, code-0 trim pins, IF loads and 50 ohm source resistors
Vdd vdd 0 {vdd}
Vss vss 0 0
xtop vdd vss rf_in lo_p lo_n if_p if_n trim0 trim1 trim2 trim3 trim4 trim5 tidmix_top
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 0
Vtrim5 trim5 0 0

* bench load of each IF output
Rifp if_p vss 10k
Cifp if_p vss 1p
Rifn if_n vss 10k
Cifn if_n vss 1p

* sources behind 50 ohm
Rrf rf_in rf_source 50
Rlop lo_p lo_p_source 50
Rlon lo_n lo_n_source 50
