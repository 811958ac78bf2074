# Oscillator: Kvco near its upper bound once the swing is regulated

With 128 varactor fingers a side, the first sweep with the amplitude loop (`signoff sim signoff/clavenn.toml vco --corner tt` with an
intermediate netlist and bench, not kept, on a tree between commits e677678 and c53865a) read
191 MHz/V at 0.85 V in band 7 at tt, against 155 MHz/V in an earlier quick run without the loop.

**Cause.** The loop holds the swing at about 0.69 V instead of 0.77 V. The varactor's C-V step is
steep, and a smaller swing averages less of it, so the slope at the centre of the window rises
(see the note on Kvco following the swing). The slow corner, with the smallest swing, would
exceed 200 MHz/V.

**Fix.** 112 fingers a side. This also trims the vctrl load and the n-well junction. At tt the
gain at 0.85 V in band 8 is now 171 MHz/V (the same command with a later intermediate netlist).
