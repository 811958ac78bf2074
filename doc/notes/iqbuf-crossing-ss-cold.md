# Converters: no output at ss, -40 C, 1.71 V

At the slow and cold crossing (ss, 1.71 V, -40 C, passives high) the `iqbuf_fmax` bench failed
at its first point, 4.8 GHz, so `iqbuf_fmax` was not measured. None of the five converted clocks
toggled. clk_i_p, clk_q_p, clk_q_n and div_clk sat at 1.71 V, and clk_i_n dipped once to
0.91 V. The divider ahead of them was fine, with its I and Q outputs swinging 1.02 to 1.715 V, and
`iqdiv_fmax` read 7.8 GHz at the same crossing. At the other three crossings `iqbuf_fmax` was met
(5.5 GHz at ss_passives_low, 8.8 GHz, the search ceiling, at both fast crossings).

## What was seen

Hand runs of the bench deck at 4.8 GHz, 6 ns long, probed the I pair and the clk_i_p converter
(`xcip`) from 3 ns on (runs iqbuf_cold, iqbuf_hot and iqbuf_cold_2g4).

| Run | Pair output di_p (V) | Mirror gate m (V) | Converter output fip (V) | clk_i_p |
|---|---|---|---|---|
| ss, -40 C, as drawn | 0.64 to 1.71 | 0.68 to 0.83 | 0.39 to 0.73 | stuck high |
| ss, 125 C, as drawn | 0.63 to 1.64 | 0.63 to 0.97 | 0.00 to 1.62 | toggles |
| ss, -40 C, 2.4 GHz tank | 0.64 to 1.72 | 0.66 to 0.85 | 0.09 to 1.07 | toggles |

The pair and its bias are not the problem. The pair's low level (0.64 V) and the bias node
(0.90 V) are close to their values at ss and 125 C. The converter's output swings only 0.34 V,
below the trip point of its driver, although its PMOS (`xpa`) has 1.07 V of gate drive at the
bottom of each cycle.

## Cause

The converter is ratioed. Its PMOS pulls the output up while the NMOS mirror (`xnm`, 1.4 times
the diode `xnd`) pulls it down with the current of the other PMOS (`xpb`), and the output only
switches while one side is well off. The diode node m has no path to ground but the diode
itself, so once `xpb` turns off it discharges with the diode's own falling current. At -40 C the
NMOS threshold is higher, and the node stays between 0.68 and 0.83 V for the whole 417 ps CML
cycle. The mirror then never turns off, and the fight leaves fip in the middle of the supply. At
half the frequency the converter still toggles, but fip reaches only 1.07 V, so there is little
margin even there.

Three trials on the diode node show how narrow the balance is. None of them toggled at 4.8 GHz:

| Trial on node m | Mirror gate m (V) | fip (V) |
|---|---|---|
| 0.42 um NMOS to ground, gated by the other input | -0.05 to 0.43 | 1.70 to 1.84 |
| 46 k xhigh_po resistor to ground | 0.42 to 0.68 | 1.69 to 1.81 |
| 148 k xhigh_po resistor to ground | 0.63 to 0.80 | 0.76 to 1.08 |

## Fix proposed

The converter needs a structure whose output does not depend on the ratio of a PMOS to a lagging
mirror, for example a converter with its own differential stage and active load, or cross-coupled
PMOS loads that turn the losing side fully off. Sizing alone moved the failure from stuck low to
stuck high without a working point between. Any new converter must be run at tt, ss and ff and at
every crossing, with the duty row checked at each. Until then `iqbuf_fmax` at ss, 1.71 V, -40 C
is listed as open.
