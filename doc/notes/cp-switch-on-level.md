# Pump: switch gates driven to a level inside the rails

With the switches driven rail to rail, nup and ndn (about 0.5 pF each) follow vctrl through the
switch in triode. Into the filter's 1.25 pF on vctrl, a 600 ps pulse moves vctrl by 0.2 to 0.6
V, and the charge that nup or ndn take on the way goes to the dummy side when the pulse ends.
The first transient at tt gave a charge gain of 0.81 at 300 and 600 ps at every code.

We tried turning each switch on to a level about 0.45 V inside its rail, so the switch on vctrl
stays near saturation and holds nup still. A DC sweep at ss showed the idea itself holds: with
vctrl from 0.7 to 1.1 V, nup moved 35 mV against 0.19 V with the gate at ground, and the up
current at code 31 fell 4.2 % from 0.7 to 1.30 V against 3.0 %. In the transient it failed at
tt:

- the gate charge of the 120 um switches is about 270 fC an edge, or about 80 uA on average into
  each level line at 150 MHz, which a follower biased at 80 uA cannot hold
- with the same drivers, the smaller gate swing moved the crossing points of the two switches of
  a pair, so both were off for a moment and the trapped current went out in a burst at the next
  turn-on; the charge gain read 1.17 to 2.3 even with ideal level sources

The switches are back to rail-to-rail drive. The charge gain rose to 0.93 to 0.98 at 600 ps from
the other changes (shared diffusions on nup and ndn, the larger dummy capacitor). A level drive
needs drivers re-timed for the smaller swing and level lines that sink the gate charge at a low
impedance.
