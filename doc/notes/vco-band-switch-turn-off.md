# Oscillator: band switch nodes below ground at turn-off

With the off switch nodes biased at vmid, the first full sweep at tt (`signoff sim signoff/clavenn.toml vco --corner tt` with an
intermediate netlist and bench, not kept, on a tree between commits e677678 and c53865a) still read
0.40 V of excess stress: the switch nodes of every bit reached -0.69 V, forward-biasing the drain
and source junctions by 0.69 V against a 0.3 V rating. The same sweep read band steps of up to
58 MHz at the carries (7 to 8, 3 to 4) and 17 MHz just after them.

**Cause.** At turn-off the switch opened as soon as its gate fell, while its nodes were still at
ground. The tank swing coupled through the MIM unit then drove them about 0.7 V below ground, and
the 40 kohm resistors, fed from vmid by a pfet_01v8 with only 0.9 V of gate drive (a few uA),
took tens of nanoseconds to lift them. A band read 10 to 24 ns after a change was still moving,
so the carries looked too large.

**Fix.**
- The node drivers are pfet_01v8_lvt (the 0.15 um pfet_01v8 has no useful current at 0.9 V), and
  the node resistors scale with the bit (40, 20, 10 and 5 kohm), so every bit's nodes settle in
  about 1.5 ns.
- Each switch gate has its own driver that pulls up at once and pulls down through a resistor,
  so the gate falls over a few nanoseconds and the nodes leave ground while the switch still
  holds them together. A quick run at ff across 7 to 8 to 7 keeps the nodes above 0 V.
- The pull-up of the gate driver is small, because its overlap capacitance kicked the gate of
  bit 0 to 1.96 V when the driver input rose.
- vmid is decoupled by 1.8 pF and fed from 20 kohm halves, so the charge of a bit turning off
  dips it by about 0.2 V and it recovers in about 25 ns.

The gate pull-downs were later cut to 0.7 times and vmid's capacitor raised to 3.5 pF (the note
on bit 3's switch gate above vdd at turn-off).
