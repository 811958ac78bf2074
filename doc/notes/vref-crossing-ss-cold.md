# Reference at ss, 1.71 V and -40 C

At the crossing ss, 1.71 V, -40 C (`python3 scripts/crossings.py --benches vref` at commit 502b132) the reference
voltage moves by 4.35 mV when the supply steps 90 mV down to 1.62 V, against at most 3 mV; the
current moves by 0.50 %, within its 1 %. At the three other crossings the voltage moves by 0.7 to
1.8 mV.

The step down to 1.62 V at -40 C is the least headroom the block sees. The core mirror's lvt
devices need more Vsg in the cold, so the vout branch's PMOS comes closest to its knee there (the
note on the mirror's knee gives 0.47 V of Vsd at ss and 125 C at the same supply). Not yet
checked in detail.

## Closed by the sloped vout

With vout taken through a 62 kohm resistor into a PNP (the note on the varactor bias's
temperature slope) in place of one unit into 147 kohm, the same crossing reads 0.91 mV and
0.50 % (`python3 scripts/crossings.py --benches vref` at commit b9848a2, schematic). The output
unit's change of current with its Vsd now acts on less than half the resistance, and the PNP's
share of vout moves only with the log of the current.
