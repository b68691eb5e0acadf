* tidmix load droop: differential transimpedance from 1 to 80 MHz into the IF bench load
Vdd vdd 0 {vdd}
Vss vss 0 0
xload vdd vss out_p out_n if_p if_n tidmix_load

* bench load of each IF output
Rifp if_p vss 10k
Cifp if_p vss 1p
Rifn if_n vss 10k
Cifn if_n vss 1p

* switch-pair current, equal and opposite
Iinjp 0 out_p dc 0 ac 1
Iinjn 0 out_n dc 0 ac -1

.control
set num_threads=1
ac lin 80 1meg 80meg
let z = db(v(if_p) - v(if_n))
let z_1mhz_ohm = mag(v(if_p)[0] - v(if_n)[0])
let droop_db = vecmax(abs(z - z[0]))
print z_1mhz_ohm droop_db
.endc
.end
