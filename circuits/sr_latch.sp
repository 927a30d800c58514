* sr_latch: placeholder until its design lands (no devices yet)
.subckt sr_latch s_n r_n q qb vdd vss
.ends sr_latch
