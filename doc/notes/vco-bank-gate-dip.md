# Oscillator: bit 3 switch gate below ground at ff (open)

At commit 903715b the `vco` bench reads an overstress of +0.0045 V at ff (`signoff sim
signoff/clavenn.toml vco --corner ff`, schematic): the gate of bit 3's switch, which is the drain
of its gate driver's pull-down (`xband3_gn`), goes 0.3045 V below ground, against the 0.3 V
forward bias that the body junction is rated for. At tt the same node reaches -0.205 V (-0.095 V
of margin, same run at tt).

This pair became the worst at commit b1f2dd9, which added the lvt NMOS beside each node driver
and enlarged bit 0. At commit 1b389dd the worst pair at tt was `xband0_gp` at -0.106 V, as before.
At 903715b the swing at ff is also larger (0.795 V at least, against 0.73 V), because the set
resistor is longer. In a short run of the start in band 0 at ff (deck not kept) the gate stays
above -13 mV, so the dip comes at a band change.

The cause is not found yet. The suspect is vmid: the NMOS drivers pull an off bit's switch nodes
to vmid within a nanosecond, so vmid dips faster when bits turn off, and bit 3's nodes, held off
at vmid through 5 kohm, follow it down and couple the dip onto the wide switch's gate, which the
driver holds only through its 12.6 kohm pull-down. More decoupling on vmid, or a stiffer
pull-down on bit 3's gate, are the candidates.
