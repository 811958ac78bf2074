# Oscillator: varactor bias makes Kvco a lag-lead

On the first oscillator a 20 mV step of vctrl moved the frequency by 100 MHz/V at once and by
137 MHz/V after about 50 ns, so Kvco at the 3.5 MHz loop bandwidth was 0.86 of its static value.
vvar came from the bias ladder (69 kohm, about 1 MHz corner) and added a 230 to 290 ns tail.

**Cause.** The varactor gates are AC-coupled to the tank and held at vvar through 57 kohm. A step
on the n-well first moves the gate node by the capacitive division, and the bias resistor
restores it with a time constant of about 57 ns. The charge that the resistors return lands on
vvar, which the ladder restores only slowly.

**Fix.**
- Bias resistors of about 2.6 kohm (high_po) and a 1 pF coupling capacitor, so the gate node
  settles in about 3 ns. Seen from the tank the resistors are about 4 kohm, far above its loss.
- vvar is driven by a follower in the bias block, filtered after it by 3.3 kohm into 30 pF. The
  charge of a step (about 0.5 pF times the step) moves vvar by under 2 % of the step, and the
  follower restores it.
- The `vco` bench reads Kvco over 5 to 25 ns after a 20 mV step of a stiff vctrl against two held
  runs of the same length, so the start-up drift cancels.
