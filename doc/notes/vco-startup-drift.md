# Oscillator: frequency drift after start-up

On the first oscillator the frequency at fixed vctrl fell 3.6 MHz over about 200 ns after
start-up, so a frequency read 3 to 5 ns after the kick was high by about 26 mV of vctrl.

**Cause.** The swing shifts the mean charge of the varactor gates, and the 57 kohm gate bias and
the vvar ladder let them settle only over hundreds of nanoseconds.

**Fix.** The gate bias now settles in a few nanoseconds and vvar is buffered. At tt in band 7 at
0.85 V the frequency read over 40 cycles falls 0.8 MHz from 20 ns to 40 ns after start-up
(the amplitude loop settling), then 0.14 MHz more up to 300 ns. The `vco` bench waits 40 ns
before its first point and reads the step response against held runs of the same length.
