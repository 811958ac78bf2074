# Converters: no output at ss, -40 C, 1.71 V

At the slow and cold crossing (ss, 1.71 V, -40 C, passives high) the `iqbuf_fmax` bench failed
at its first point, 4.8 GHz, so `iqbuf_fmax` was not measured. None of the five converted clocks
toggled. clk_i_p, clk_q_p, clk_q_n and div_clk sat at 1.71 V, and clk_i_n dipped once to
0.91 V. The divider ahead of them was fine, with its I and Q outputs swinging 1.02 to 1.715 V, and
`iqdiv_fmax` read 7.8 GHz at the same crossing. At the other three crossings `iqbuf_fmax` was met
(5.5 GHz at ss_passives_low, 8.8 GHz, the search ceiling, at both fast crossings).

## What was seen

Hand runs of the bench deck at 4.8 GHz, 6 ns long, probed the I pair and the clk_i_p converter
(`xcip`) from 3 ns on (stand-alone copies of the deck, not kept, on a tree between commits 103aaf5 and 370c855).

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

## Fix

Each converter is now a latch. Two NMOS, gated by the two pair outputs, pull the nodes x and y
down against cross-coupled PMOS loads, so whichever side has the higher input goes to ground and
the other to vdd. The NMOS see 1 V of gate drive at the top of the pair's swing and only about
0.64 V at the bottom, so the winning side always overcomes its PMOS and the losing side never
holds its node away from the rail. Nothing rests on a mirror's gate node. When the block is off,
an NMOS foot on en under each side stops the latch's current, and x is held high and y low, so
the interpolator below does not fight. The two sides need a foot each, because both pair outputs
sit at vdd when off. A first netlist with one shared foot joined x and y through the two input
NMOS and drew 1.6 mA at tt with every output high, against 13 nA now.

The latch alone gave 62 to 67 % duty at the slow and cold crossing. Each node falls within about
10 ps of the input crossing, but rises only after the other node has fallen, 65 to 75 ps later,
because the input NMOS stays on while its gate falls back through 1.2 V. We therefore drive each
converter output from two inverters with their outputs tied, one fed by x through a second
inverter and one fed by y. The early and late edges swap between the rise and the fall, so the
output's edges sit midway and the duty comes back to within 3 % of 50. A PMOS-to-NMOS width of
2.7:1 in the interpolator puts its fight level near the driver's trip (2:1 gave 54.5 % at the same
crossing). A narrower foot (0.6 um instead of 1.5 um) slowed the falls and gave 67 %.

The pairs, the drivers and the load on the divider's outputs are unchanged. The converter's own
load on the pair outputs is lighter (a 3 um NMOS and a 0.42 um PMOS on each input instead of a
5 um PMOS).

## Results

`iqbuf_fmax` with the shared foot was run at the corners (`signoff sim signoff/clavenn.toml
iqbuf_fmax` at tt, ss and ff) and at the crossings (`python3 scripts/crossings.py --benches
iqbuf_fmax`), with that netlist (not kept) on the tree of commit 1cd19dd. The netlist with a foot a side has
so far been run at ss_cold only (the bench alone at that crossing, in the configuration that
`scripts/crossings.py` writes, at commit e70c248), and at tt at 4.8 GHz in a plain
copy of the bench's deck (stand-alone, not kept, on the tree of commit 1cd19dd). Duty and power are taken at 4.8 GHz, and the duty
column gives the range over the five outputs.

| Corner | Foot | fmax (GHz) | Duty (%) | Power (mW) |
|---|---|---|---|---|
| tt | shared | 8.8 (search ceiling) | 50.5 to 51.7 | 8.32 |
| ss | shared | 6.6 | 51.7 to 53.4 | 7.32 |
| ff | shared | 8.8 (search ceiling) | 49.5 to 50.5 | 9.58 |
| ss_cold | shared | 6.8 | 51.1 to 52.5 | 6.89 |
| ff_hot_low | shared | 8.8 (search ceiling) | 49.9 to 52.6 | 8.05 |
| ss_passives_low | shared | 6.7 | 51.7 to 53.2 | 7.76 |
| ff_passives_high | shared | 8.8 (search ceiling) | 49.6 to 50.5 | 8.89 |
| ss_cold | a side | 6.2 | 52.5 to 53.5 | 7.23 |
| tt, 4.8 GHz only | a side | toggles | 51.2 to 52.9 | 8.80 |

Above fmax the four outputs fail first and div_clk, with its lighter load, still toggles. The
block's power at tt was 7.09 mW with the mirror converters, from the same 4.8 GHz deck. The shared
foot raised it by 17 % and a foot a side raises it by 24 %, and fmax at ss_cold falls from 6.8 to
6.2 GHz with the split.
The split netlist still needs its run at tt, ss, ff and the other three crossings, and its foot
width is not yet tuned for power.
