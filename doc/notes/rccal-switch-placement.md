# Time-constant trim: where the segment switches sit

The filter's R first stayed between vctrl and C1, with the trim segments next to C1 and a
transmission gate across each. A hand sweep of an lvt gate (40 um NMOS, 80 um PMOS) over 0.3 to
1.4 V read 22 to 98 ohm at tt and 35 to 135 ohm at ss, worst in the middle of the window, where
neither device has much gate drive. The product of on-resistance and junction capacitance is then
about 25 ps, 1e-4 of tau2, so five switches cost about 5 % of R and 5 % of C1 whatever their size.

We moved R below C1: vctrl, C1, then R to ground. The impedance is the same, but the segment
switches now sit next to ground with full gate drive, and their junctions load taps of R, not C1.
Plain NMOS switches of 144 um add 8.5 ohm each at tt. The hold now drives vctrl directly and a
switch grounds the node below C1 while held. The hold switches' drains moved from C1 onto vctrl,
which raised the filter's own load on vctrl from 0.29 to 0.40 pF at tt. The shunt MIM went from
0.25 to 0.13 pF, which brings it back to 0.28 pF (0.31 and 0.26 pF at ss and ff).

R at code 0 is 5.38, 6.19 and 4.57 kohm at tt, ss and ff, of which the switches are 0.7 to
1.0 %. The pump reference and the sensor carry switches 1/3 and 1/12 as wide on segments 3 and
12 times as large, so the switches' share of R is the same in all three.

Runs: `signoff sim signoff/clavenn.toml lpf --corner tt|ss|ff` at commit f89b03e.
