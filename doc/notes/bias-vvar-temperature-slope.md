# Varactor bias: temperature slope from the bandgap

The oscillator's frequency follows vctrl less vvar, so a vvar that falls as the tank's frequency
falls with temperature holds the tank near its calibrated frequency. We take vvar from the
bandgap's vout, and vout is now a core unit's current through a resistor into a PNP of eight
units, so it carries the PNP's Vbe slope. The varactor bias buffer stays a unity follower.

## Sizing from the oscillator

We held the oscillator with its coil and the divider's load at vctrl = 0.85 V in band 7 (the
band nearest 4.8 GHz at tt), forced vvar to 0.95, 1.128 and 1.30 V, and read the frequency
over 96 cycles from 65 ns, at -40, 27 and 125 C. From a quadratic through the three points we
solved for the vvar that gives the frequency of 27 C and vvar = 1.128 V.

| Corner | Drift at vvar = 1.128 V, -40 to 125 C (MHz) | df/dvvar at 27 C (MHz/V) | vvar needed at -40 / 27 / 125 C (V) | Needed change (V) |
|---|---|---|---|---|
| tt | -50.0 | -156 | 1.283 / 1.128 / 0.960 | -0.323 |
| ss | -49.3 | -155 | 1.271 / 1.128 / 0.946 | -0.326 |
| ff | -41.8 | -151 | 1.270 / 1.128 / 0.989 | -0.281 |

The slope needed is steeper in the cold half (-2.1 to -2.3 mV/K) than in the hot half (-1.4 to
-1.9 mV/K), about -1.7 to -2.0 mV/K overall. This is less than the design review's "about 3 mV per
K", which came from the earlier tank's -68 MHz; the present tank moves about -50 MHz.

A PNP's Vbe at a constant current falls by about -1.8 mV/K, with the opposite curvature, so a
plain Vbe-based vout gives most of the change without gain. vout = I R3 + Vbe, with R3 setting
1.14 V at 27 C (the buffer sits 17 mV below its input at tt) so that vvar at 27 C is where it was.

## Result

vvar from the operating point of the `vco` bench's deck at each corner's devices, en high, moved
to -40, 27 and 125 C (operating-point copies of the deck that `signoff sim signoff/clavenn.toml vco
--corner tt|ss|ff` writes at commit b9848a2, schematic, not kept):

| Corner | vvar at -40 / 27 / 125 C (V) | Change (V) | Of the needed change |
|---|---|---|---|
| tt | 1.229 / 1.126 / 0.957 | -0.272 | 84 % |
| ss | 1.229 / 1.122 / 0.948 | -0.280 | 86 % |
| ff | 1.234 / 1.134 / 0.970 | -0.264 | 94 % |

The slope is -1.65 mV/K at tt (-1.66 mV/K with the bandgap's high_po resistors, the note on
the bandgap's resistor type). vout itself changes by -0.318 V at tt (1.265, 1.143 and 0.946 V
from the block alone), but the buffer's offset moves by 47 mV over temperature (vvar is 36 mV
below vout at -40 C, 17 mV below at 27 C and 11 mV above at 125 C), which takes part of the
slope away, mostly in the cold. What is left at tt is about 50 mV of vctrl at -40 C and under 5 mV at 125 C
for a part calibrated at 27 C, about 8 MHz of tank, against 0.32 V without the slope. A gain of
about 1.15 in the buffer would take up the rest, but it lowers the buffer's input to 0.82 V at
125 C, where the nfet pair's tail is already at 0.22 V, so we kept the follower.

The `vco` rows at ss (125 C) see vvar 0.948 V in place of 1.080 V and Kvco falls from 143.1 to
117.5 MHz/V, still within its row (the note on the adopted wiring).
