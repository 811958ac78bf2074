# Drift bench: reading the lock voltage

The `drift` bench runs the oscillator with its coil, the bias block and the
CML divider, loaded as in the `vco` bench, at 5 ps steps. At each extreme of temperature and
supply it runs the logic's binary band search at the hold level (17/36 of the supply) inside one
transient, as the preset does, and picks the band by the logic's counts (one count is 2.34 MHz,
the nearer of the two bracketing bands wins, the lower one on a tie). Each band that a pair needs
is then read at both of the pair's extremes, each in a deck of its own, started near its
amplitude from that extreme's search.

## Band decks

A band deck holds vctrl at a first estimate of the lock voltage and reads 12 cycles from 26 ns.
It then steps vctrl by a secant and reads again 8 ns after each step. The deck ends at the first
reading from the second on that follows a step of at most 80 mV and lies within 1.5 MHz of the
target or on its other side from the reading before. The lock voltage is the line through the
last two readings. Steps are held to 0.15 V (0.30 V for the first, which rests on a guessed
150 MHz/V) and the slope to 60 to 300 MHz/V. A band that cannot reach 4.8 GHz inside 0.20 to
1.50 V is reported at the end it needs to pass, which makes its margin the least by which it
misses. Most decks read two levels, 40 ns in all.

Every reading is mapped back through tan(w' h / 2) = w h / 2, because trapezoidal integration at
h = 5 ps runs the tank 0.19 % (9.1 MHz, about 60 mV of vctrl) slow. Mapped back, the bench at 5 ps
reads every lock voltage within 0.3 mV of the same bench at 4 ps (the note on the drift bench's
CPU time). The band choice and the lock voltages are therefore the circuit's. The bench's own decks at one step are consistent with each
other without it, but the window's edges are absolute.

## Accuracy

- The start leaves the tank within about 1 MHz of its settled frequency at 26 ns at ss and within
  0.1 MHz at 30 ns. The varactor bias lag leaves about 0.3 MHz 8 ns after a 50 mV step at ss
  (0.1 MHz at tt).
- Two long held decks of the bench's harness (80 ns, not kept) at the bench's own answers read,
  from 40 to 79 ns: band 8 at tt, 125 C and 1.89 V at 1.44407 V (tree of 1609320), 4.800167 GHz,
  and band 7 at ss, 125 C and 1.89 V at 0.814852 V (tree of cb7ead2), 4.799837 GHz. That is
  +0.17 and -0.16 MHz, 2 mV and 1.3 mV of vctrl, against the row's 50 mV.
- Across the attempts below, the same band at the same extreme moved by at most 1 mV between
  schedules that read from 26 and from 28 ns.

## Attempts

1. Commit 07e9775, two levels read at 28 and 42 ns. At tt, band 5 at -40 C and 1.71 V needs less
   than 0.20 V. The clipped second level fell on the first, and the bench stopped on two readings
   at one voltage. At ss the deck's echo printed the second level to six digits, which failed a
   check against the secant computed in Python.
2. Commit 7e7c19e: a step held at an end of the range turns inwards, and the second level is read
   from the waveform. The first reading at 24 ns came 1 to 2 MHz low at ss.
3. Commit 094ca2d: levels until close, up to four, from 20 ns. The reading at 125 C and 1.71 V
   started 0.34 V off and stepped by up to 0.46 V, because the lag of a long step made the next
   slope read 41 MHz/V. It ended at 1.1141 V against 1.1065 V from the later schedule.
4. Commit 48e8a5b: the slope and step limits, and the first reading at 26 ns. Every result then
   agreed with the 28 ns schedule of attempt 1 within 1 mV.
5. Commit 1609320: a reading that brackets the target after a short step ends the deck, which
   saves a level in most decks.
6. Commit 2c3d09e, with the bandgap: at ff, 125 C and 1.89 V, band 6 read 4.832 GHz at 0.79 V in
   its own deck, 23 MHz above the search's reading at the hold level 0.10 V higher, and gave a
   vctrl 0.24 V lower than at -40 C while band 7 moved 10 mV. The deck's operating point had put
   the oscillator's mid-supply node at -0.71 V, the false root of the kit's xhigh_po voltage fit
   that the `vco_start` deck meets at ss. No other deck of the runs had it.
7. Commit f3b6798: a nodeset at vdd/2 on that node found the false root at -0.22 V at ss and 125 C
   in band 7. Commit 8c8d626 held the node at vdd/2 by an initial condition through the
   operating point instead. At ss and 125 C it then walked from 0.945 V down to 0.31 V within
   36 ns of the start, and band 7 read 70 MHz high and drifting (commit 946f7c5, which started
   the hot decks from the cold search's amplitude state, did the same). Left to the plain
   operating point the node sits at 0.953 V there and stays.
8. Commit d473271: the node is left to the operating point. Where that finds the false root, the
   deck runs again with the node held at vdd/2. The bench fails wherever the node leaves 0.3 to
   0.7 of the supply in the operating point or during a reading.

The oscillator's mid-supply node therefore has a false root that a start can reach, which is a
matter for the oscillator's own benches and is not solved here.

9. Commit f04eca1 read, at every extreme after the first, the first extreme's band and then its
   neighbour at the hold level 9 ns after the switch, in place of the whole search. At tt it gave
   the same bands and a margin within 0.6 mV for 227 s of CPU against 329 s. At ss, 1.89 V and
   -40 C it read band 8 9 MHz lower than the search did (a switch from 7 to 8 turns three bits
   off, and those creep for tens of ns), and the two bands, one count apart from a tie in the
   search, then chose band 7 in place of 8. Commit f18f5b3 runs the whole search at every
   extreme again.
10. The lock voltage read inside the search's own transient comes about 1.4 MHz low at tt,
   because the mid-supply node recovers from the search's switches with a time constant of about
   55 ns (the note on the drift bench's CPU time).

The search itself reads 9 ns after each switch, as the preset's does. Where two bands lie within
a count or two of a tie, the band the logic picks is uncertain on the chip as well, and the margin
of the other band can differ by 0.15 V (ss, the note on the drift with the bandgap). The bench
follows the search's readings and does not take the worse of the two.

## CPU

One nanosecond of this harness costs about 0.5 s of CPU with the references on vdd and about
0.75 s with the bandgap in the bias block, at 4 ps. The 5 ps step saves 10 to 16 % of that
(the note on the drift bench's CPU time). A search is 66.5 ns and a band deck about 40 ns (the
note on the drift with the bandgap).
