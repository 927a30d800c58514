* ref_ladder: placeholder until its design lands (no devices yet)
.subckt ref_ladder t1 t2 t3 t4 t5 t6 t7 span0 span1 zero vdd vss
.ends ref_ladder
