# Oscillator bench: figures read from a dead tank

While the oscillator did not start at ss, 1.71 V and -40 C, the `vco` bench still reported
range_low (4.63 GHz), range_high (6.58 GHz), Kvco (176 MHz/V), the step ratio and the overstress
as met there. Only the swing, the overlap and the band step failed.

**Cause.** The bench times 12 crossings of outp and outn, which a tank of 0.2 mV still makes on
its noise, and the stress check only sees that a dead tank stresses nothing. The script read
every point of the sweep and the three step runs whatever their swing.

**Fix.**
- The three step runs now print their swing over the cycles they are timed on
  (`swing_held_085`, `swing_held_087`, `swing_stepped_087`).
- `benches/vco_post.py` withholds every figure that a point under 0.5 V (the swing row's limit,
  which the divider needs) fed, and exits non-zero. A dead point of the sweep withholds the range,
  overlap, band step, overstress, the nearest band and everything read in it. A dead step run
  withholds Kvco, the step ratio, the vctrl load and the tuning curve. The swing figures are still
  printed, so the swing row shows the dead tank.
- Tests give a dead band at either end of the sweep in both orders, a dead step run, a missing or
  garbled step swing, and the command's output with a dead band.
