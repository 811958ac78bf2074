# Oscillator: bit 3 switch gate above vdd at turn-off (closed)

At commit 903715b the `vco` bench read an overstress of +0.0045 V at ff (`signoff sim
signoff/clavenn.toml vco --corner ff`, schematic). The worst pair was the drain to body of bit 3's
gate pull-down (`xband3_gn`), 1.9545 V of reverse bias against 1.95 V, so the gate of bit 3's
switch rose 65 mV above the 1.89 V supply. It was first read as the gate going 0.3045 V below
ground, since the excess alone is printed. The gates of bits 2 and 1 reached 1.946 and 1.942 V in
the same run. The overstress at tt was -0.0953 V (same run at tt).

**Cause.** When a bit turns off, its gate driver lets go at once and pulls the gate down through
its resistor, while the node drivers lift the switch nodes from ground to vmid. The switch still
conducts while they rise, and its channel carries the gate up with them until the pull-down takes
it. The lvt NMOS beside each node driver (the note on the bank's node drivers in the cold) makes
that rise about a nanosecond long, so the gate of bit 3, with 12.6 kohm below it, peaked about
1.2 ns after the bit's edge. vmid was not the cause.

We found it in short runs of the oscillator with the `vco` bench's loads, every bit on and all of
them turned off at once after the start (band 15 to 0, as at the end of the bench's sweep), read
over 11 ns after the edge (decks not kept). The table gives the highest gate and the lowest switch
node for each trial.

| Trial at f92da64 | ff: gate 3 (V) | ff: lowest node (V) | ff, passives high: lowest node (V) | ss, 1.71 V, -40 C: lowest node (V) |
|---|---|---|---|---|
| as built | 1.955 | -0.159 | -0.202 | -0.096 |
| pull-downs 0.7 times | 1.927 | -0.178 | -0.225 | -0.116 |
| pull-downs halved | 1.914 | -0.199 | -0.252 | -0.136 |
| pull-downs 0.7 times, vmid 3.5 pF | 1.930 | -0.051 | -0.111 | -0.019 |
| pull-downs halved, vmid 3.5 pF | 1.914 | -0.110 | -0.146 | -0.035 |

A stiffer pull-down alone trades the gate for the nodes. The whole bank turning off pulls vmid
from 0.95 to about 0.5 V with 1.8 pF, and the swing coupled onto the off nodes then takes them
below ground about 7 ns after the edge. The faster the gates fall, the sooner and deeper that dip.

**Attempts.**
1. Pull-downs halved (6.3 to 50 kohm), vmid 3.5 pF, at a tree on f92da64 not committed. The `vco`
   bench met every row at tt, ss and ff (`signoff sim signoff/clavenn.toml vco --corner ff`,
   overstress -0.0079 V at ff, -0.103 V at tt, -0.171 V at ss). The `vco_start` deck then stopped
   in band 8 at ss and 125 C, where ngspice put the varactor model's cosh out of range at the first
   time step. It ran with the former pull-downs and with the halved one on bit 3 alone, so we took
   the next step instead. That run used a copy of the deck with the bias cell's trim ports tied
   low (below).
2. Pull-downs 0.7 times (8.9, 17.7, 35 and 70 kohm for bits 3 to 0), vmid 3.5 pF. This is the fix.

**Fix.**
- The gate pull-downs are 0.7 times their former value.
- vmid's capacitor is 42 um square (3.5 pF) instead of 30 um, which holds vmid above 0.63 V
  when the whole bank turns off at ff.

At commit fca1b59 (`signoff sim signoff/clavenn.toml vco --corner ff`, and the same at tt and ss,
schematic) every row of the `vco` bench is met:

| Row | tt | ss | ff |
|---|---|---|---|
| range_low (GHz) | 4.5179 | 4.4679 | 4.5506 |
| range_high (GHz) | 5.08 | 5.1011 | 5.0281 |
| band_overlap (MHz) | 84.5 | 66.94 | 83.79 |
| vco_band_step (MHz) | 32.77 | 39.01 | 27.68 |
| vco_kvco (MHz/V) | 158.37 | 143.13 | 156.70 |
| vco_kvco_step | 0.9788 | 0.9766 | 0.9777 |
| vco_swing (V) | 0.699 | 0.5646 | 0.7975 |
| vco_overstress (V) | -0.1018 | -0.1582 | -0.0073 |

Bit 3's gate now peaks at 1.930 V at ff. The worst pair there is bit 0's gate pull-up
(`xband0_gp`, 1.943 V from drain to source, its gate 53 mV below ground), as at 1b389dd.

The `vco_start` bench does not run at this commit: its deck instances the bias cell with the
former six ports, and `signoff sim signoff/clavenn.toml vco_start --corner ss` reports both runs
not measured. A copy of the generated deck with the five trim ports tied low, as in the `vco`
bench, reads a worst start swing of 0.575 V (ss, -40 C) and a worst start time of 34.9 ns (ss,
125 C), against 0.577 V and 34.6 ns at 903715b.
