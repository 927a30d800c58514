# Channels: the regeneration check failed on another host

**Status.** Fixed: `channels/make_channels.py`'s `compare_dirs` holds a regeneration to the committed files by
their responses (`RESPONSE_TOL`), and `tests/test_channels.py` passes the seen 7e-6 shift on `diel_r[3]` and
fails a 1 % change.

**Seen.** On a clean clone on another host, with the same pinned packages, `make test` stopped in the unit
tests before sign-off: the check that the committed channel files equal a fresh regeneration found the short
channel's `diel_r[3]` at 131.52258 against the committed 131.52347 (7e-6 relative; the check allowed 1e-6).

**Cause.** The check compared a least-squares fit element by element. The fit's optimum is flat in some
directions (several element sets give the same response), and the floating-point path of the optimiser
differs between CPUs, so the elements are not reproducible to a few parts in a million. What must be
reproducible is the channel: its response.

**Fix.** `channels/make_channels.py` `compare_dirs` now holds a regeneration to the committed files by what
they do: each subcircuit is the one its record generates; the records agree in structure and description;
and the two fits' |S21| within 0.001 dB, phase within 0.05 degree (10 MHz to 16 GHz) and 125 ps pulse
responses within 1e-4 of the peak (`RESPONSE_TOL`). `tests/test_channels.py` shows that the seen shift
(7e-6 on `diel_r[3]`) passes and that a section element changed by 1 % (`r0`, `c0`, `diel_r[3]` of the long
channel), a subcircuit edited apart from its record, or a changed section count fails.
