# Filter: time constant too long at ss

The first resize (R = 5.33 kohm, C1 = 50 pF) gave R C1 = 0.267 us at tt and 0.344 us at ss, where
the resistor and capacitor corners are both high (R 6.13 kohm, C1 56.2 pF in the `lpf` bench). The
settling run at ss then ended at -42 ps, still creeping back from its undershoot, and lock_phase
read 46.4 ps against 30.

The design-point method puts tau2 = 0.25 us at the slow corner. The kit's xhigh_po resistor has no
temperature coefficient in ngspice, so the hot slow corner does not pull R back down as the plan
expected, and tau2 there follows the two corners alone (1.28 times its tt value).

We cut C1 to 36 pF, which gives R C1 = 0.248 us at ss (0.193 us at tt). R stays six units of the
pump reference's resistor, so the pump range and Icp R are unchanged. A linear model of the loop
with the measured pump and oscillator gains then ends the 660 ns run at 16 ps at ss and 8 ps at
tt. The shunt MIM went from 0.30 to 0.25 pF with it.
