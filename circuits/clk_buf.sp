* clk_buf: placeholder until its design lands (no devices yet)
.subckt clk_buf in out outb vdd vss
.ends clk_buf
