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

With the step moved past the settling, a second fault showed. At ss and -40 C the tank answers
the small step within its first 1 ns reading (0.36, 0.34, 0.34, 0.35 MHz and so on over the
record), so no lag is there to fit. The free fit of `preset.fit_step` then took a time constant of
13 ps, the shortest on its grid, with a fraction of -4.5e5 that only bends the first reading, and
the fit refused the fraction.

## Fix

- The small step now starts 80 ns after the tank's start (`START_WAIT` in the fit), where the
  frequency at ss_cold has settled within 0.02 MHz. Every later part of the deck moves by 40 ns,
  which adds about 18 s of CPU to each fit.
- Each step's fit reads the frequency over the two 3 ns windows before the step. If the drift
  between them, carried over the 12 ns record, exceeds a quarter of the step's move, the fit fails
  and says that the tank has not settled, rather than returning a wrong gain.
- The step's time constant is searched from the length of one reading (5 cycles, about 1 ns) up,
  because a faster lag cannot be told from the step itself. A lag whose size is under three times
  the rms residual of the fit is taken as none, and the gain is then the readings' mean move.
  The preset's own use of `preset.fit_step` keeps its old grid.

At ss and -40 C the fit now reads the small step as 17.3 MHz/V with no lag (step ratio 1.0) and the
large step from 0.87 to 1.07 V as 6.8 MHz/V with a fraction of 0.60 at the shortest time constant,
0.98 ns. The tuning curves there flatten above 0.85 V (band 5 reads 4849, 4895 and 4906 MHz at
0.50, 0.70 and 1.15 V).

The unit tests build the edges of a tank with a known step and lag, with a drift of 2.6 MHz over
the record of either sign, and with a lag faster than one reading.

Runs: the step's failure and the waveform from `signoff sim signoff/clavenn.toml held --corner ss`
at a0a79d5 (its -40 C fit, schematic) and a 100 ns deck of the same harness; the mended fit from
the same command at 84996a6 (ss) and f8972f7 (ff), whose fits pass at -40 and 125 C at both. `make crossings-model` at 13b50cf
(doc/crossings-model.md) now reaches calibration at ss_cold, where the model bench stops at 147.5
MHz as the note on calibration at ss and -40 C explains. At the other crossings the fit's change
moved the bandwidth by up to 0.12 MHz (ff_passives_high 3.18 to 3.76 MHz against 3.08 to 3.64 at
d728650), and every row there is still met.
