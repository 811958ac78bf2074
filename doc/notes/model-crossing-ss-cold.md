# Model fit: the oscillator's step at the slow cold crossing

At ss_cold (ss, 1.71 V, -40 C, passives high) the model fit stopped in its oscillator deck. The
fit of the 20 mV vctrl step from 0.85 V in band 0 gave a final move of -6.49 MHz, and
`preset.fit_step` refused a gain that does not rise with vctrl. The model and held-code benches
printed nothing at that crossing.

## Cause

The step was taken 40 ns after the tank's pre-charged start, and the tank had not settled. We ran
the fit's own oscillator harness at ss and -40 C with band 0 and vctrl held at 0.85 V (100 ns,
schematic, from the held-code bench's header with `.temp -40`). The amplitude loop rings after the
start, and the tail bias (`xvco.bias`) and the peak detector (`xvco.peakset`) carry the frequency
with them:

| Time (ns) | 12 | 24 | 39 | 52 | 60 | 80 | 100 |
|---|---|---|---|---|---|---|---|
| Frequency (MHz) | 5100.8 | 5090.5 | 5115.9 | 5113.3 | 5112.7 | 5112.97 | 5112.95 |
| xvco.bias (V) | 0.737 | 0.756 | 0.761 | 0.758 | 0.758 | 0.758 | 0.758 |

vvar and iosc stay fixed. Over the step's 12 ns record from 40 ns the frequency falls by 2.6 MHz.
At -40 C and 1.71 V the tuning curves of every band flatten above about 0.85 V (band 0 reads 5107
MHz at 0.85 V and 5113 MHz at 1.06 V on the ramps), so the 20 mV step moves the tank by well under
1 MHz, and the fall of the start swamps it. At tt, ss and ff the loop settles by 35 ns and the
step's move is several MHz, so the fault stayed hidden there.

## Fix

- The small step now starts 80 ns after the tank's start (`START_WAIT` in the fit), where the
  frequency at ss_cold has settled within 0.02 MHz. Every later part of the deck moves by 40 ns,
  which adds about 18 s of CPU to each fit.
- Each step's fit now reads the frequency over the two 3 ns windows before the step. If the drift
  between them, carried over the 12 ns record, exceeds a quarter of the step's move, the fit fails
  and says that the tank has not settled, rather than returning a wrong gain.

The unit tests build the edges of a tank with a known step and lag, with and without a drift of
2.6 MHz over the record.
