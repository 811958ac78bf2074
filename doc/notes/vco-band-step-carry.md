# Oscillator: band step just over 45 MHz at ss

With MIM units of 3.5 um the step at 0.85 V was 38.8 MHz at tt and 29.9 MHz at ff, but 45.3 MHz at
ss between bands 3 and 4, against 45 MHz (`signoff sim signoff/clavenn.toml vco` at each corner with
intermediate netlists and bench, not kept, on a tree between commits e677678 and c53865a).

**Cause.** At ss the MIM is 11.5 % high while the 5 V fixed capacitance is low, so the bands sit
higher and the bank is a larger part of the tank. Band 4 reaches up to 5.0 GHz, where the f^3
law makes the steps largest, and the carry into bit 2 adds a little more.

**Fix.** Units of 3.4 um (about 6 % less area), which scales every step by about 0.94. The
overlap at ss was 68 MHz, so the narrower steps leave the coverage intact.
