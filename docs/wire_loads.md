# Every margin with all wire loads doubled

On ASAP7 nothing analog is drawn, so the design's one layout step is the estimated wire load: every local
net of every block and parent carries one `{cwire}` capacitor to vss, 0.15 fF at every corner (the
specification's corners). This page gives each row of the specification at that load and with every wire
load doubled (0.3 fF), with its margin to the limit in both.

Runs: the 0.15 fF figures are the sign-off run's (`signoff run signoff/idryx.toml`, build/signoff/idryx);
the 0.3 fF figures are `make wires` (`signoff sim signoff/idryx.toml rl ctle th clk ladder comparator model
lane offset --corner tt,ss,ff --at cwire=3e-16`, and the power bench at tt, the corner of its rows). Both are
schematic (pre-layout, nothing extracted), at the commit the tables name. The logic bench and the flow rows
bear no wire load (RTL) and are not run at 0.3 fF.

<!-- generated tables: begin -->
<!-- generated tables: end -->
