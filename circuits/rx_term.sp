* rx_term: placeholder until its design lands (no devices yet)
.subckt rx_term padp padn vcm vdd vss
.ends rx_term
