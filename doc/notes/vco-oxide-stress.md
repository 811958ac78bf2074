# Oscillator: gate oxide overstress on the tank

The first oscillator put 1.8 V devices wherever the tank reaches. At ff the fixed-capacitance
gates saw 2.3 to 3.0 V, the off band switches 2.3 to 2.7 V from drain to gate, and the pair up to
2.3 V from gate to source. The kit rates nfet_01v8 at 1.95 V for Vds, Vgs and Vgd and at -1.95 to
+0.3 V for Vbs.

**Cause.** The coil's centre tap holds the tank at vdd, so the tank peaks at vdd plus the swing
(2.6 to 2.7 V). A grounded-body 1.8 V gate or drain on the tank cannot stay within 1.95 V, and
the off switch nodes were biased at vdd, which adds the coupled swing on top of 1.8 V. With a
resistor tail reference the swing also ran from 0.46 V at ss to 1.05 V at ff.

**Fix.**
- The pair, the fixed capacitance and the amplitude detectors are nfet_g5v0d10v5 (10.5 V Vds,
  5 V Vgs in the device table of the kit's xschem library).
- An off bit now holds its switch nodes at half the supply (vmid) through the bit inverter, so
  the coupled swing stays between about 0.2 and 1.7 V. The on state keeps them at ground with the
  gate at vdd. The turn-off is sequenced (see the note on band switch turn-off).
- An amplitude loop holds the swing at about 0.6 to 0.8 V over the corners (see the note on the
  swing spread).
- The `vco` bench checks every terminal pair of every device of the oscillator and the varactor
  bias buffer over the whole band sweep. The worst remaining pair is an on band switch, whose gate
  sits at vdd while its nodes dip a few tens of mV below ground.
