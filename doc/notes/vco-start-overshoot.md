# Oscillator: start-up overshoot across an off bank switch

With the PMOS comparing pair at 1.5 times the reference (commit b1f2dd9) the `vco` bench read an
overstress of +0.217 V at ff, and +0.157 V at ff, 1.89 V, -40 C with high passives: 2.17 V and
2.11 V from drain to source of the off bit 0 switch, against 1.95 V. These figures are read from
the sweep part of the two runs' logs by the functions of `benches/vco_post.py`. The ff run was
stopped during its step runs, and the crossing's run lost its time step in a step run (below), so
neither printed its figures. The same bench before the PMOS pair (commit acd7bb1) read -0.011 V at ff.

**Cause.** The bench starts every run from an operating point with en high, so the tail carries
the loop's ceiling before the tank moves. The tank grows to its crest in under 3 ns, faster than
the peak detector and the 4 ns set pole can cut the current, and overshoots to about 3.3 V at ff.
The coupled swing across an off switch follows. The PMOS pair's ceiling (three times a half
reference from a mirror at a higher drain voltage than its diode) came out 26 % above that of the
former NMOS pair and mirror, 12.8 against 10.1 mA at the fast crossing in the short runs below,
and the overshoot rose with it. The steady swing leaves the switch at about 1.2 V.

In short runs of the oscillator with the bench's loads at the fast crossing (decks not kept), a
smaller set capacitor (7 um instead of 12 um) hardly moved the overshoot, since the tank grows
within about 2 ns, and a pair twice as wide made it larger.

**Fix.** The ceiling is one reference (a PMOS source of twice the half-reference diode), and the
set resistor is 2.5 um instead of 2.0 um, so the slow corners keep their swing with the loop near
its ceiling. At commit 903715b the off bit 0 switch sees at most 1.81 V at ff (`signoff sim
signoff/clavenn.toml vco --corner ff`, read from its stress records). The overstress row there
still misses by 4.5 mV, at another device (the note on the gate dip of bit 3). The swing at ff
rose from 0.73 to 0.80 V with the longer set resistor, and the slow corners keep 0.557 V (ss) and
0.562 V (ss, 1.71 V, -40 C).

The stress row sees this start because the bench checks the whole sweep from its first
nanosecond. The `vco_start` bench, which starts from en, checks no stress.
