# th_slice: nmos_lvt source followers left the held common mode too low

**Status.** Fixed: the followers are nmos_slvt, 40 fins a side (now ten 4-fin units, `circuits/th_slice.sp`),
and the datasheet's sampler table gives a held common mode of 0.232 V at tt.

- Tried: NMOS source followers of nmos_lvt nfin=40 at 200 uA (5 uA a fin, mirrored from nbias), input
  common mode 0.50 V.
- Figure: follower output 0.17 V at tt (exploratory DC operating point, schematic, TT models, 0.7 V,
  25 degC), against the 0.22 V target for the held common mode; at the lowest input common mode (0.45 V)
  it would have been 0.13 V, below the 0.15 V edge of the band.
- Cause: nmos_lvt needs about 0.33 V of gate-source voltage at 5 uA a fin.
- Fix: nmos_slvt followers (same 40 fins, same current) need about 0.27 V; the held common mode is 0.231 V
  at tt (`signoff sim` with the th bench, corner tt, schematic).
