# CPU time of the oscillator preset: the converters' input load in place of the converters

The preset's harness (`benches/preset.py`) carries the oscillator, its coil and bias, and the CML
divider, which is the oscillator's own load. It carried the converters (`iqbuf`) as well, with
tspc16's input model on div_clk and a clkinv_4 and 30 fF on each converted phase, as in the top
level. Now each divider output is loaded by 20 fF, the converters' input load that the `vco` bench
also uses, plus its 6 fF of wire. The preset runs seven times a sign-off run (lock at tt, settle
and cycles at every corner), and the converters took about half of each deck's time while
lowering the tank by 3.5 ppm.

## Decks alone

Each pair of decks ran side by side, alone in ngspice with the sign-off's start-up file, user CPU
from `/usr/bin/time`. Before is the deck that run J wrote (the sign-off run of 9ea54ff), after the
deck that the bench wrote at commit ae50f04 (schematic, decks not kept). The harness lines are the
only difference.

| Deck (tt) | Simulated | Before (s) | After (s) |
|---|---|---|---|
| Band search, cycles bench | 57 ns | 96.6 | 52.8 |
| Curve, settling bench | 132 ns | 164.8 | 91.9 |
| Curve, cycles bench (measured earlier on run J's deck) | 69 ns | 96.3 | 48.9 |

## Figures

`signoff sim signoff/clavenn.toml BENCH --corner C -j 1`, schematic, at commit ae50f04 for tt and settle at ss
and at 10ef440 for cycles at ss and both at ff (the commits between touch neither bench), against run J:

| Figure | Run J | After |
|---|---|---|
| cycles tt: count in each of 10 cycles, sign, power | 32, +1, 28.009 mW | 32, +1, 28.009 mW |
| cycles tt: band, code, vlock | 7, 16, 0.8236 V | 7, 16, 0.8237 V |
| cycles tt: curve at 0.65, 0.85, 1.05, 1.30 V (GHz) | 4.776797, 4.807300, 4.837837, 4.870446 | 4.776782, 4.807283, 4.837820, 4.870429 |
| settle tt: start, phase, period (ps) | 540.12, 10.885, 0.4399 | 540.47, 10.929, 0.4516 |
| settle tt: Kvco, vlock | 152.874 MHz/V, 0.802209 V | 152.872 MHz/V, 0.802287 V |
| settle tt: step fraction, tau, vctrl load | 0.1937, 6.35 ns, 0.3801 pF | 0.1950, 6.51 ns, 0.3798 pF |
| settle ss: start, phase, period (ps) | 540.07, 10.429, 0.5966 | 540.47, 10.272, 0.5898 |
| settle ss: band, code, Kvco, vlock | 7, 20, 136.693 MHz/V, 0.831793 V | 7, 20, 136.72 MHz/V, 0.832104 V |
| settle ss: step fraction, tau, vctrl load | 0.2017, 12.87 ns, 0.3644 pF | 0.2280, 16.72 ns, 0.3640 pF |
| settle ff: start, phase, period (ps) | 539.88, 9.302, 0.4199 | 540.81, 9.326, 0.3983 |
| settle ff: band, code, Kvco, vlock | 7, 15, 147.402 MHz/V, 0.904316 V | 7, 15, 147.366 MHz/V, 0.904082 V |
| settle ff: step fraction, tau, vctrl load | 0.1965, 3.59 ns, 0.5482 pF | 0.2002, 3.43 ns, 0.5526 pF |
| cycles ss: count in each of 10 cycles, sign, power | 32, +1, 24.225 mW | 32, +1, 24.225 mW |
| cycles ss: band, code, vlock | 7, 20, 0.8557 V | 7, 20, 0.8561 V |
| cycles ff: count in each of 10 cycles, sign, power | 32, +1, 32.815 mW | 32, +1, 32.815 mW |
| cycles ff: band, code, vlock | 7, 15, 0.9266 V | 7, 15, 0.9264 V |

Every curve point moves by under 0.06 MHz (down at tt and ss, up at ff) and every band and pump code stays. The settling figures
move by about as much as the settling run's own step settings moved them (the note on the settling
run's step). The step fit at ss moved most, its lagging part from 0.20 to 0.23 of the step and its
tau from 12.9 to 16.7 ns, and the settling rows at ss still move by under 0.2 ps.

## CPU

The bench's own `preset_cpu_s` fell from 149.2, 122.8 and 141.9 s in run J to 89.6, 94.5 and 115.6 s
for cycles at tt, ss and ff, and from 217.5, 204.6 and 232.6 s to 137.7, 140.5 and 159.4 s for settle at tt, ss and ff.
The machine carried other work in both, so the decks alone above are the firmer measure, about
45 % of each deck. Over the seven presets of
a sign-off run, 1215 s in run J, that is about 9 CPU minutes.
