# Pump: code write disturbing the source gate lines

With a series switch in each bit, a bit that was off had its source device in triode at zero
drain voltage. At tt a write from code 0 to 31 drove the down current to 1.68 mA against a final
0.93 mA, and it was still 4.7 % high 100 ns later. The write back to 0 dropped it to 112 uA, and
it was 6.5 % low 100 ns later.

Between triode at zero drain voltage and saturation, the channel charge of a source changes by
about a third. For the 279 NMOS fingers of bits 0 to 4 that is near 0.5 pC on the vbn line,
which the reference restores through its self-bias resistor with a time constant near 100 ns.

Every source now conducts at every code. A bit steers its current either to the DAC node or to a
dump node, which a second cascode of the shared cascode's size holds near the DAC node's
voltage. The dump cascodes return their current through vdum, whose buffer takes the difference
of the two. A code write then moves no source out of saturation. The worst settling to 2 % of
the final current after writes from 0 to 31 and back is 44, 60 and 40 ns at tt, ss and ff. The
cost is supply current, since all 40 units of each side always flow.
