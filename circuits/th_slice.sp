* th_slice: placeholder until its design lands (no devices yet)
.subckt th_slice inp inn ck ckb outp outn cal nbias vdd vss
.ends th_slice
