* rx_pad: placeholder until its design lands (no devices yet)
.subckt rx_pad padp padn vdd vss
.ends rx_pad
