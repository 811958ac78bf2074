# Oscillator: bank switch nodes held low at ss and -40 C

Once the tank ran at ss, 1.71 V and -40 C (the note on the amplitude loop's headroom), the `vco`
bench there read an overstress of +0.016 V, the drain and source junctions of the bit 2 switch
forward-biased by 0.316 V against 0.3 V, and a band step of 45.71 MHz, between bands 7 and 8
(`signoff sim` at that crossing, commit 1b389dd).

**Cause.** When a bit turns off, a pfet_01v8_lvt lifts its switch nodes from ground to vmid
through the bit's bias resistors. Its source is at vmid and its well at vdd, so in the cold slow
corner it sees 0.86 V of gate drive against a threshold raised by 0.85 V of well bias, and it is
nearly off. The nodes of bit 2 stayed well below vmid for many nanoseconds after the change from
band 7 to band 8, and the swing coupled through the MIM took them below ground. A band read 10 ns
after the change then still carried part of the bit's junction capacitance.

The band steps also alternate at every corner. With a 3.4 um unit in bit 0 its step was 0.85 of
the carry into bit 1 (at tt 27.4 against 33.0 MHz near 4.8 GHz), so every carry is one bit-0
shortfall larger than the other steps.

**Fix.**
- An nfet_01v8_lvt beside each PMOS node driver passes vmid while the bit is off (gate on the
  bit's inverted input, 1 to 8 um with the bit). Its source sits at vmid with its body at ground,
  so it keeps about 0.2 V of overdrive in the cold.
- Bit 0 is 3.55 um, 9 % over the unit.

At commit b1f2dd9 the crossing reads a band step of 39.15 MHz and an overstress of -0.140 V
(`signoff sim` at the crossing, as `scripts/crossings.py` runs it).
