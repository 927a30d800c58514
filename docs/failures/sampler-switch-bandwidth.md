# th_slice: a 12-fin sampling switch missed 8 GHz of track bandwidth at the slow corner

**Status.** Fixed: the sampling switch is nmos_slvt nfin=16 with an nfin=8 dummy (`circuits/th_slice.sp`), and
the datasheet's sampler table gives a track bandwidth of 8.2 GHz at ss (11.9 GHz at tt, 16.0 GHz at ff), with
the junctions and the calibration pair's switches, above the 8 GHz of the title.

- Tried: sampling switch nmos_slvt nfin=12 (dummy nfin=6), 12 fF hold capacitor a leg, seven strongarm
  loads and 2 fF of route.
- Figure: th_bw_ghz = 12.8 at tt but 7.85 at ss (th bench run as a local ngspice deck with the kit's TT and
  SS models and the corner parameters; schematic).
- Cause: at ss the switch's on resistance and the follower's 1/gm rise (100 degC, slower devices) while the
  hold capacitor grows by cscale = 1.15.
- Fix: switch nmos_slvt nfin=16 with a dummy of nfin=8: th_bw_ghz = 13.7 at tt, 9.3 at ss, 18.8 at ff
  (`signoff sim` with the th bench at each corner, schematic). The held common mode moved by under 1 mV.
