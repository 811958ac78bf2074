# Logic bench: the lock level read on vctrl

With the pump code from the lock-level slope, the ss case 3 counts off the midpoint of bands 7
and 8 failed the check that the loop locks inside 0.40 to 1.30 V: vctrl read 0.350 V when lock
rose.

**Cause.** vctrl carries each pump pulse across the filter's R (about 0.7 mA into 5.4 kohm), and
the check sampled it within 10 ns of lock, while C1 sat at 0.648 V. The level was right; the
reading was not.

**Fix.** The bench and the model's cold start read the lock level on C1 (the model's vc1), which
holds no pulse ripple. The same case reads 0.648 V.

Runs: `signoff sim signoff/clavenn.toml logic --corner tt`, the failure on the tree just before
3c97d86 and the fix at 3c97d86, model with the real logic.
