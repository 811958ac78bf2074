# Pump: DAC sources in triode behind the shared cascode

The first cut of the redesigned pump put 28 mV across the PMOS reference source at tt (vpr at
1.772 V), and the DAC sources sat just as close to triode. At code 14 the up current fell from
855 uA at vctrl = 0.40 V to 605 uA at 1.30 V, while the down current stayed at 600 uA.

The shared cascode and its replica are regular-Vt PMOS at L = 0.15 um (the kit has no
pfet_01v8_lvt model below L = 0.35 um), sized for 1.2 mA with a small drain. At that density the
replica needs about 0.9 V of Vsg, far more than the long lvt cascode of the first pump, and the
self-bias drop left over from that design (about 0.33 V) could not cover it.

We raised the self-bias resistor so Iref R is about 0.45 V at 20 uA. The reference source now
has 0.15 to 0.2 V across it at ss and the DAC node sits within 50 mV of the reference at every
code. The replica runs at the shared cascode's density at code 31 (about 1/45 of its width), so
the lower codes see a little more source voltage, never less.
