# Filter: zero resistor value

The zero resistor was planned as five units of the pump reference's resistor (xhigh_po_0p35,
4.37 um) at about 25 kohm each, for R = 5.0 kohm and tau2 = 0.25 us with C1 = 50 pF.

The kit's model gives 32.0 kohm a unit at tt. Its effective width is about 0.27 um against the
drawn 0.35 um, and each head adds about 0.11 kohm, so the hand figure of 2 kohm/sq times the
drawn squares is 22 % low. Five units would give 6.4 kohm.

We use six units, the count nearest to 5.0 kohm. The `lpf` bench measures 5.33 kohm at tt,
6.13 kohm at ss and 4.53 kohm at ff, so tau2 is 0.267 us at tt with the measured C1 of
50.1 pF. The unit stays that of the reference, so Icp R still tracks. The design point must take
the measured R, not 5.0 kohm.
