# Pump: dummy node following the up and down mismatch

With its own bias lines, the single-stage dummy buffer still put vdum 36 to 97 mV below vctrl at
ss. The error followed the difference of the idle up and down currents that the dummy node takes
(9 to 31 uA at code 14): the closed-loop output impedance of a folded cascode is about 1/Gm,
here near 2.2 kohm.

Every steering edge moves nup or ndn between vdum and vctrl, so each node's capacitance (near
0.2 pF) times that error lands on the filter. At 50 mV that is about 20 fC a cycle, or 35 ps of
static offset at code 14.

The buffer is now two stages. The folded cascode drives an NMOS common-source stage with a PMOS
source load, compensated by a 2 pF Miller capacitor for the 4 pF dummy capacitor. The output
device has the density of the mirror sinks, so the first stage's output rests at the mirror's
own voltage and the systematic offset cancels. Both stages invert together, so the input pairs
are swapped against a plain follower. vdum is now within 0.04 mV of vctrl from 0.40 to 1.30 V at
tt and ss in DC.
