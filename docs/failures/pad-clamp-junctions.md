# rx_pad: the clamps' junctions took the pad past 150 fF

**Status.** Fixed: `circuits/rx_pad.sp` holds 106.5 fF of pad metal a leg, and the datasheet's front-end table
gives 150 fF a leg with the clamps' junctions and a return loss of 19.5 dB at tt (17.0 dB at ss: the README's
return_loss row, met).

- Tried: every transistor given its source and drain junctions by the project's rule (the architecture page,
  "Junction areas": one finger with end diffusions on both sides, 0.5 fF/um of perimeter and 0.5 fF/um^2 of
  area from the kit's default junction parameters), the pad metal left at 136.3 fF a leg.
- Figure: an ac run of rx_pad alone (tt models, 0.7 V, 25 C, rscale = cscale = 1, cwire = 0.15 fF, pad at
  0.45 V dc, 1 to 4 GHz; schematic) gave 179.76 fF a leg against the specification's 150 fF of pad and ESD.
- Cause: each leg's two 600-fin clamps carry their drains on the pad, each drain a single rectangle
  600 x 27 nm by 25 nm with about 32.5 um of perimeter: about 29.8 fF of junction a leg on top of the
  clamps' 13.54 fF of overlap and fringe, which the metal had been sized around.
- Fix: pad metal 106.5 fF a leg, so the leg holds 106.5 + 43.31 (clamps) + 0.15 (wire) = 149.96 fF in the
  same run (149.10 fF with the ss models, 150.83 fF with the ff models at cscale 1). The return loss at tt is
  19.52 dB against 19.52 dB before the junctions (`signoff sim signoff/idryx.toml rl --corner tt`,
  schematic; 18.12 dB with the junctions and the old metal).
