* ctle: placeholder until its design lands (no devices yet)
.subckt ctle inp inn outp outn long nbias vdd vss
.ends ctle
