# PFD reset pulse spread over corners

We expected a resistor-set delay to hold the reset pulse nearly flat over corners, and it
does not. The pulse moves from 0.76 to 1.29 of its tt value (ff to ss). When we swept the
reset resistor, the delay it added moved almost as much, from 0.82 to 1.23.

The kit's poly resistors follow the MOS corner: xhigh_po and high_po are about 15 % high at
ss and 15 % low at ff. The xhigh_po temperature coefficient (about -2.5e-3 per K in the model
card) has no effect in our simulations, because its body is a behavioural resistor whose value
is an expression (at tt, 27 C and 125 C give the same resistance within 0.2 %). The resistor
therefore does not offset the slow MOS at ss. In a standalone test, an RC stage (xhigh_po into
a MOS gate capacitor and an inverter) moved +13 % and -16 % between ss and ff, against +26 %
and -17 % for an inverter. An RC share only helps the ss side, and the reset loop has no room
for it, since three stages already take about 120 ps at tt.

We kept the resistor in the reset tail to centre the pulse and set it for equal margins at both
ends: 144 ps at tt, 185 ps at ss and 110 ps at ff with the real pump as load. The pd input later
added load on node a, and the resistor was shortened to 0.6 um, which gives 147 ps at tt,
187 ps at ss and 114 ps at ff. A flatter pulse would need a delay referenced to something that
does not move with the corner.
