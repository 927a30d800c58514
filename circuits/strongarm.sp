* strongarm: placeholder until its design lands (no devices yet)
.subckt strongarm inp inn refp refn ck trim0 trim1 trim2 trim3 trim4 trim5 outp outn vdd vss
.ends strongarm
