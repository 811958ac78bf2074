# CPU time of the oscillator preset: the converters' share (not changed)

The preset's harness (`benches/preset.py`) carries the oscillator, its coil and bias, the CML
divider, and the converters (`iqbuf`) with their clkinv_4 and 30 fF loads, as in the top level.
The preset runs seven times a sign-off run, about 20 CPU minutes in all. We measured what the
converters cost and what they do to the tank.

The curve deck that run J wrote for the ten-cycle bench at tt (the sign-off run of 9ea54ff), run
alone in ngspice with the sign-off's start-up file, as it was and with the converters, tspc16's
input model on div_clk and the converters' loads replaced by 20 fF on each divider output (the
`vco` bench's load for the converters), decks not kept. Curve read by the preset's own functions:

| | Converters (as now) | 20 fF a divider output |
|---|---|---|
| CPU (user) | 96.3 s | 48.9 s |
| 0.65 V | 4.776797 GHz | 4.776782 GHz |
| 0.85 V | 4.807300 GHz | 4.807283 GHz |
| 1.05 V | 4.837837 GHz | 4.837820 GHz |
| 1.30 V | 4.870446 GHz | 4.870429 GHz |
| Kvco, 0.65 to 1.05 V | 152.599 MHz/V | 152.594 MHz/V |
| Lock voltage | 0.80213 V | 0.80224 V |

The converters lower the tank by 17 kHz (3.5 ppm) and cost half of the deck. If the band search
deck, which has the same harness and was not run, gains as much, the capacitors would save about
10 CPU minutes a sign-off run. We did not make the change, since each bench loads a block with its
next stage, and here the divider's next stage would become a capacitor.
