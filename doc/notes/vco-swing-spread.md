# Oscillator: swing spread with a resistor tail reference

With the 5 V pair and the tail mirrored from an xhigh_po reference, the quick runs read a
single-ended swing of 0.46 V (band 15) to 0.77 V (band 0) at ss and 0.93 to 1.05 V at ff, with
5.0 mA at ss and 7.9 mA at ff.

**Cause.** The reference current follows vdd and the resistor corner (-18 % and +25 %), and the
tank resistance is higher at ff (cold devices, less switch loss). At ss band 15 also loses more
in its switches. The swing ratio of 2.3 between the extremes is more than the 0.5 to 0.85 V
window allows.

**Fix.** An amplitude loop. Two 5 V followers charge a node to the tank's crest less one Vgs, and
a 5 V replica with its gate at vdd gives the same Vgs at the tank's centre. A current from the
oscillator's own reference through an xhigh_po resistor subtracts the target swing (about
0.45 V), so the set point does not move with the resistor corner. An lvt pair compares the two
and steers up to 1.5 times the reference current into the tail diode. The loop settles in about
25 ns from start-up.
