# Model bench: the oscillator's step fit at the slow cold crossing

At ss_cold (ss, 1.71 V, -40 C, passives high) the `model` bench stops in its oscillator deck: the
fit of the 20 mV vctrl step at 0.85 V gives a final move of -6.49 MHz, and `preset.fit_step`
refuses a gain that does not rise with vctrl. No lock time, bandwidth, peaking or jitter is
printed there. At the other three crossings the same bench meets every row (doc/crossings-model.md).

| Crossing | Lock time (us) | Bandwidth (MHz) | Peaking (dB) | Jitter (ps, estimate) |
|---|---|---|---|---|
| ff_hot_low | 10.78 | 4.05 to 4.45 | 1.38 | 0.52 |
| ss_passives_low | 10.80 | 3.58 to 4.44 | 1.44 | 0.60 |
| ff_passives_high | 10.68 | 3.08 to 3.64 | 1.60 | 0.40 |
| ss_cold | not printed | not printed | not printed | not printed |

**Cause (not traced yet).** The step is taken 40 ns after the tank's start, and a 20 mV step moves
the frequency by only about 2 to 3 MHz. The fit extrapolates the step's final value from one
exponential lag, so any drift of the tank that is still running at that time enters the fit with
the step. The amplitude loop settles slowest at low supply and -40 C, so a drift of a few MHz over
the step's record would explain the sign. The deck's waveform at ss_cold has not been read yet.

**Fix (not made yet).** Read the waveform; if the drift is the cause, wait for the tank longer at
that crossing or fit the drift with the step, and rerun `make crossings-model`.

Runs: `make crossings-model` at d728650 (model bench, four crossings); the earlier run at f99fc68
also failed at the three other crossings on the fit's I/Q placeholder table, keyed by corner name,
which d728650 keys by process.
