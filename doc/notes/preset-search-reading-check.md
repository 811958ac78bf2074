# Preset: the search's readings against the waveform at ss

The preset reads each band of its search twice: once in the deck (ngspice's meas over 12 cycles)
and once from the saved waveform by the bench's own edge finder, and stops if the two differ. In
the clean-clone sign-off run of 6c3be57 (run L) both the `cycles` and the `settle` bench stopped at
ss in their preset: band 8 read 4.785090 GHz in the deck and 4.784984 GHz on the waveform, 2.2e-5
apart against a tolerance of 1e-5.

**Cause.** The two readings interpolate the zero crossings differently, meas on its own time
points and the edge finder on the saved ones. 2.2e-5 over 12 cycles is about 55 fs. The preset's
harness changed in this round (the converters' input load in place of the converters, the
bandgap in the bias block), which moved the time points at ss; the drift bench met the same
spread in its own decks.

**Fix.** The check holds the two to 1e-4 (0.5 MHz, a fifth of one count of the logic's search),
which still catches a misread cycle or a reading taken at the wrong time.

Runs: `signoff sim signoff/clavenn.toml cycles --corner ss` and `settle --corner ss` at 16632c5
(schematic), which replace run L's stopped runs.
