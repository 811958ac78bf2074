# Filter: hold settling on the 50 pF integrating capacitor

Calibration counts about 200 ns after a hold change, so a held level must be within 2 mV of its
final value 200 ns after a step between 0.65 and 1.05 V.

With C1 raised to 50 pF, the first cut kept the old hold path (a tap-select transmission gate
into a shared node, then a series switch pair per polarity into C1) with a 1.2 kohm ladder.
The step up to 1.05 V settled in 158 ns at tt and 238 ns at ss (a first version of the filter and of its bench `benches/lpf.sp`, not kept, on the tree of commit bf626ea). At ss the path
was about 0.34 kohm of ladder, 0.22 kohm of tap select and 0.35 kohm of switch pair against 56 pF,
and near 1.05 V only the PMOS side conducts.

We made two changes:

- The tap selects are now the outer device of each series pair, split by polarity, so the path
  has two devices in series instead of three. The parked middle nodes are vholdn and vholdp.
  The PMOS side is 128 um wide (lvt, 0.35 um), four times the NMOS side, because it carries
  the 1.05 V level.
- The ladder is 0.9 kohm (about 0.23 kohm at a tap). It draws 2 mA while held and nothing while
  released.

The step now settles in 94 ns at tt, 131 ns at ss and 65 ns at ff (`benches/lpf.sp` at commit
164299f), and in 146 ns at ss and -40 C (the same deck at that corner). The released leakage into the filter at ss rose from
0.25 to 0.29 nA, 0.005 mV/us on C1.

Released, the wide tap-select PMOS pass about 9 uA at ss from the ladder, which rests at vdd,
into the parked vholdp. Standard-threshold devices cut this to 0.9 uA and settle in 138 ns at
ss, but the step to 1.05 V then takes 673 ns at ss and -40 C (the same deck with that variant, not kept), so the
tap selects stay lvt.

## Ladder unit

A 0.9 kohm ladder of 36 equal resistors would need units of 25 ohm, below the shortest high_po
resistor (101 ohm for high_po_5p73 at 0.5 um). The kit's high_po subcircuit gives the same
resistance with `mult=8` as without, so a unit can't be made of parallel copies that way
either. Every element is instead the same resistor B of four units, with the odd units made
from B in parallel (one unit is four B in parallel, two units are two). The 36 units take 18 instances, fewer than the 36 of
the old ladder.

The 400 um foot switch adds about 2 ohm at tt and 2.8 ohm at ss. That raises the held levels
by 1.6 to 2.9 mV across the corners, against a 10 mV limit.
