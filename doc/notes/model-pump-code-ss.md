# Model: pump code at its clamp at ss

With the register default KCODE = 1700, the logic sets the pump code to clamp(round(1700 / D) - 9,
0, 31). The design point expects D of about 50 at ss, which gives code 25. In the model with the
ss case file (tuning curves from the `vco` bench at ss), D is 41 to 46 in the bands that
calibration picks, so the codes are 28 to 31. D below is the model's, from its tuning curves, and
the codes are those that the logic wrote in the bench:

| Reference | Band | D (model) | Code written |
|---|---|---|---|
| 147 MHz | 11 | 42.8 | 31 |
| 150 MHz | 8 | 46.4 | 29 |
| 153 MHz | 6 | 45.9 | 28 |
| 143.2 MHz (band 15 counts 2048 at 0.85 V) | 15 | 41.0 | 31 (32.5 before the clamp) |

At tt and ff the codes are 19 to 23.

**Cause.** The ss oscillator gains less between 0.65 and 1.05 V (56.7 MHz in band 8) than the
design point assumed, and the lower bands gain less again, as df/dV falls with f.

**Status.** Not fixed here: the bench checks the code the logic writes against the model's own D,
and it passes. At ss in the lowest bands the pump can't be raised further, so the loop there runs
below its design gain. A pump unit about 15 % larger with a KCODE default near 1450 would keep Icp
at tt and ff and put the ss codes near 25. Run: `signoff sim signoff/clavenn.toml logic --corner
tt --out build/runs/model_logic` at e80c749 (model figures; the ss lines of its log).
