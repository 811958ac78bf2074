# Model fit at ss and -40 C: the oscillator's step and curves

The `model` bench at the slow cold crossing (ss, 1.71 V, -40 C, passives high) once stopped in its
oscillator deck, where the fit of the 20 mV vctrl step at 0.85 V gave a final move of -6.49 MHz
(`make crossings-model` at d728650). The `held` bench fits the model at the same process, supply,
passives and temperature, so the fit must work there.

## What was tried

- A fit that waited 80 ns after the tank's start (in place of 40 ns), refused a step while the
  tank still drifted, and took a lag within three times the readings' scatter as none read the
  small step at 17 MHz/V and every band's curve flat above the middle hold (band 8: 17.6 MHz below
  0.807 V, 3.2 MHz above it). The `vco` bench at the same crossing reads 148.7 MHz/V at 0.85 V,
  so these curves were the fit's, not the tank's. The logic's calibration on them failed at
  147.5, 150.0 and 151.0 MHz, which was the fit's fault too. The change was not kept.
- The fit as it stands, on the header the `held` bench writes for ss at -40 C, reads the small
  step at 173 MHz/V with a lag of 0.18 over 7.5 ns, and band 8 rises 157 MHz/V evenly from 0.50
  to 1.15 V (exploratory run of `fit.oscillator` at 6e8ba18, schematic). The -6.49 MHz reading
  did not come back, and its cause was not traced further.

The `held` bench at ss runs this fit at -40 C in CI, so a return of the fault stops that bench.
