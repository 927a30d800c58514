# Model: SER estimate with linearised jitter

**Status.** Fixed: `model/ser.py`'s `code_pmf_jitter` integrates the jitter through the second-order sample
(8.45e-6 against a count of 1.7e-5 in the case below), with the tests it names in `tests/test_ser.py` and
`tests/test_link.py`.

- Seen: the model bench at tt (`signoff sim signoff/idryx.toml model --corner tt`, model, typical corner's
  block data), short channel, short CTLE setting, at the settings the RTL ended its training with (span 2,
  FFE -1, 54, 0, 0, 0, d1 0, phase_code +22, its 28 trims, the drawn offsets): `ser` (the statistical
  estimate) 1.8e-8, while the bit-by-bit count beside it found 17 symbol errors in 999 936 (1.7e-5).
  At higher noise the two had agreed within a few per cent.
- Cause: the estimate took each sample as Gaussian, with the jitter entering through the slope alone
  (variance sigma_hold^2 + sigma_j^2 slope^2) and the curvature only in the mean. The lane's samples
  (`model/frontend.py`, `draw_samples`, which the count, the co-simulation and the training use) carry the
  second-order term delta^2/2 curv, and phase_code +22 lies 43 ps after the hold node's eye centre, on the
  steep falling side of the pulse. There, per jitter sigma (2.5 ps), the slope term is -10.3 mV and the
  curvature term -1.4 mV times u^2 (u in jitter sigmas), so the sample falls the 52 mV to the next decision
  threshold at u = 3.4 (3e-4) instead of the linearised 4.8 sigma (1e-6). The errors of the count sat where
  that tail says: 11 of the 17 on one pattern position, a +3 after three symbols at -3. The
  second-order term follows the pulse itself: against the pulse sampled at tau + delta it is within 1.6 mV
  at delta = +10 ps (the side that errs), where the linear one is 25 mV off, and within 4.6 mV at -10 ps. Most samples are dominated by the hold noise (3.4 mV), and
  at higher noise that noise hides the tail, so the two had agreed there.
- Fix: `model/ser.py`'s `code_pmf_jitter` integrates the jitter exactly through the lane's own second-order
  sample: given delta = u sigma_j the sample is Gaussian about mu + a u + b u^2, and the code's PMF is the
  integral over u (a uniform grid over +-9 sigma, fine enough that the mean moves by a quarter of the
  sample's own noise a step; by the roots of the quadratic when there is no noise). Same case: estimate
  8.45e-6; the count of the bench's seed 17 (1.7e-5), and six other seeds 7 to 13 errors (mean 9.5, the
  estimate's 8.5 within one standard error). At phase codes +23, +24 and +25 the estimate and the count agree
  within 4 % (1.58e-4 and 152, 1.53e-3 and 1495, 8.85e-3 and 8932 in 999 936). Tests: `tests/test_ser.py`
  (a chi-square tail with a closed form at either sign of the curvature, the integral by quadrature, the
  estimate against the count under curvature, a small copy of the short channel's case where the linearised
  value is more than 100 times below the count) and `tests/test_link.py` (the short channel at the RTL's
  settings, phase codes +23 and +24, estimate and count within 20 %).
