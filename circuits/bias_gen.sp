* bias_gen: placeholder until its design lands (no devices yet)
.subckt bias_gen nb_ctle nb_th vdd vss
.ends bias_gen
