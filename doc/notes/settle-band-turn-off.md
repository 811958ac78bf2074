# Oscillator preset: band readings after a bit turns off

The preset reads all 16 bands at 0.85 V in one transient, stepping the band bits in Gray order
and reading each band over 2 ns.

**Seen.** With a fixed 5 ns between a band change and its reading, the ss table was wrong where a
bit had turned off. Band 10 read 4.6728 GHz and band 11 4.6735 GHz, although band 11 must be about
30 MHz lower, and band 10's reading moved 92 MHz between the windows 3 to 5 ns and 5 to 7 ns after
its change. Band 8, one of the two that bracket 4.8 GHz, was still rising 28 MHz, so the search
could take band 7 where band 8 was nearer.

**Cause.** The oscillator turns a bank bit off only after its switch gate falls through a
resistor, so that the switch nodes leave ground first. At ss the frequency starts to move 4 to
6 ns after the bit changes, against about 1 ns for a bit that turns on.

**Fix.** The reading starts 4 ns after a bit turns on and 9 ns after one turns off. The deck grows
from 182 to 197 ns.
