# Reference spur: the ripple in lock and the early estimate

An early estimate took the ripple on vctrl at fref from the end of the whole transistor lock run
at tt, 1.76 mV, and put the spur near -61 dBc with Kvco at 160 MHz/V. The `spur` bench reads
0.94 mV and -66.4 dBc at tt (schematic; `signoff sim signoff/clavenn.toml spur --corner tt` at
4f7b7e4, whose search runs give the table below). The two differ by 5.5 dB of ripple and 0.4 dB of Kvco (152.5 MHz/V).

**Cause.** The lock run's last ten cycles still read up to 17 ps of phase error, so the pump
leaves a net charge on the filter each cycle there. A net charge lands on C2 within the reset
pulse and then drains into C1 through R over about one reference period, and its fundamental adds
to the ripple of the locked loop. The bench holds the feedback at the phase of zero net charge and
reads the ripple there. Its own search runs at tt show how fast the ripple grows away from it
(fundamental over the sixth cycle of each run):

| Feedback after reference at the PFD (ps) | Net charge a cycle (fC) | Ripple at fref (mV) |
|---|---|---|
| -0.01 | -2.45 | 1.300 |
| 4.25 | -0.49 | 0.962 |
| 5.26 | +0.05 | 0.938 |
| 25.91 | +12.44 | 4.368 |

Near lock the ripple grows by about 0.16 mV per ps with the feedback late and about 0.07 mV per ps
with it early, so 1.76 mV corresponds to the feedback about 5 ps late or about 12 ps early, errors
of the size that the lock run's last ten cycles still show.

**The ripple that stays.** At zero net charge the ripple is not the 1.3 fC of up and down mismatch
that the plan's budget takes. The down current leads the up current within the reset pulse, so the
charge delivered to vctrl swings to -14.2 fC about 390 ps after the reference edge reaches the PFD
and comes back to zero about 0.6 ns later. That excursion on about 1 pF of shunt capacitance is the
22 mV dip of vctrl in each cycle, and it carries most of the fundamental (about 0.75 to 0.8 mV of
the 0.94 mV from its time integral of -2.4 fC ns). A spur below about -66 dBc would need the two
switches' currents aligned in time, not only matched.

**Fix.** None needed. The row (at most -40 dBc) and its stretch (-45 dBc) are met with over
20 dB to spare. The estimate from a settling run is a ceiling, and the bench's figure is the
locked loop's.
