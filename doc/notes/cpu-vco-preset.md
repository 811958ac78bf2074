# CPU time of the oscillator bench and the oscillator preset

A whole sign-off run costs about 460 CPU minutes against a budget of 180. The `vco` bench takes 35 to
39 minutes a corner at three corners, and the oscillator preset (`benches/preset.py`) 14 to 19
minutes each time it runs, seven times a run (lock at tt, settle and cycles at every corner). Both
run the transistor oscillator at 4 ps steps, so their cost follows the simulated time: about
1000 ns for the `vco` bench and 350 ns for the preset. The figures below are CPU seconds (user plus
system, from `/usr/bin/time -v`). Unless named otherwise, the runs before were made on the tree of commit c988dc9
and the runs after with the change of commit 1cd19dd. The machine is shared, and the same
deck ran from 1434 s to 1827 s of CPU at different times, so simulated time is the firmer measure.

## Preset: band search in one deck

The preset read all 16 bands in Gray order after a 70 ns start-up (197 ns), then the chosen band's
curve in a second deck (152 ns). The band deck took about half of the preset's time, yet only the
bands that bracket 4.8 GHz decide anything.

The band deck now runs the calibration's own binary search. ngspice stops at the end of each
reading (`stop when time > ...`), the control script keeps or drops the trial bit, sets the next
trial band with `alter`, and resumes the same transient, so the oscillator starts up once. The
search reads the four trials of the binary search (band 0 as well when every trial falls below
4.8 GHz), which always include both bands that bracket the target. The deck prints each reading,
and the bench reads the same eight cycles again from the waveform, replays the search on them and
fails if a band is missing, out of order or off by more than 1e-5.

Timing of the search deck:

| Item | Value | Reason |
|---|---|---|
| Start-up wait | 40 ns | within 0.1 MHz at tt and ss, 0.7 MHz at ff (it still rings there) |
| Settle after a band change | 9 ns | a bit that turns off needs it; every reading waits as long |
| Reading | 8 cycles from the first edge after the settle | as ngspice's `meas` reads it |
| Deck length | 86 ns (98 ns when band 0 is read) | was 197 ns |

The start-up figures come from the old decks' own waveforms: at tt (the preset's run before the change) and ss (the
settling bench's preset in `signoff sim signoff/clavenn.toml settle --corner ss` on the tree of commit 5ffcc9d) the frequency at 0.85 V stays within 0.07 MHz of
its 70 ns value from 34 ns on; at ff (an earlier run of the same bench with `--corner ff`, on a tree between commits 5c683d8 and c988dc9) it
rings by up to 0.7 MHz at 40 ns and 0.13 MHz at 55 ns. The curve deck keeps its 70 ns wait for that
reason.

| Preset figure | tt before | tt after | ss before (settling run on the tree of 5ffcc9d) | ss after |
|---|---|---|---|---|
| Band, pump code | 10, 20 | 10, 20 | 9, 26 | 9, 26 |
| Kvco 0.65 to 1.05 V | 159.955 MHz/V | 159.955 | 139.733 | 139.733 |
| vlock (before the 5 ps shift) | 0.88807 V | 0.88807 | 0.84638 | 0.84638 |
| Step fraction, tau | 0.20355, 3.419 ns | same | 0.21688, 9.063 ns | same |
| vctrl load | 0.38831 pF | same | 0.37413 pF | same |
| Curve at 0.40 / 0.85 / 1.30 V | 4.72884 / 4.79382 / 4.86004 GHz | same | 4.73230 / 4.80054 / 4.84513 | same |
| Bands read | 16 | 8, 12, 10, 9 | 16 | 8, 12, 10, 9 |
| CPU | 899.9 s | 687.9 s | 794.1 s | 602.6 s |

The bracketing bands read nearly as before (tt: band 9 4.8199 against 4.8201 GHz, band 10 4.7889
against 4.7879 GHz). Band 8 at ss now reads 4.8359 GHz where the Gray order gave 4.8313 GHz,
because the search reads it right after the start-up, while the Gray order read it last, 9 ns after a
bit turned off, when it was still creeping. The pick is the same at both corners, and far from a
tie (tt: 19.9 MHz above against 11.1 MHz below; ss: 35.9 MHz above against 4.5 MHz below).

The preset now simulates 238 ns instead of 349 ns (32 % less), and took 24 % less CPU at tt and ss.
The curve deck (152 ns, about 7.5 minutes at tt) is now most of it. We kept it as it is:

- The 0.40 and 1.30 V points stay, because the settling run's oscillator model follows the curve
  wherever the first pump pulses throw vctrl (a 540 ps error at 632 uA into C2 lifts it by about
  0.3 V for a few ns).
- The levels wait 10 ns each, and the start-up wait stays at 70 ns, because of the ringing at ff.

The benches of one corner shared one preset for a while (the note on the oscillator preset shared
between the benches of a corner). That sharing is gone, and each bench now runs a cheaper preset of
its own (the note on the preset's pre-charged start).

## Oscillator bench: sweep timing stays

The sweep reads each of the 48 points 10 ns after its change and holds it 14 ns. A deck of the
bench's harness at ss (a stand-alone deck on the tree of commit c988dc9, not kept, bands 7 to 10 in the bench's order, 24 ns a point) shows that
the readings are still moving by about 0.3 MHz/ns at 10 ns after a 0.45 V step of vctrl, in opposite
directions for the two directions of the step:

| Point (ss) | 5 ns | 8 ns | 10 ns | 14 ns | 19 ns |
|---|---|---|---|---|---|
| band 7 at 0.85 V (from 1.30 V) | +2.98 | +0.74 | 0 | -0.28 | -0.27 |
| band 8 at 0.85 V (from 0.40 V) | -3.03 | -0.79 | 0 | +0.80 | +1.24 |
| band 8 at 0.40 V (after the 7 to 8 carry) | -66.4 | -2.13 | 0 | +2.29 | +2.90 |

(MHz, against the reading at 10 ns.) Reading at 5 ns would move the step between bands 7 and 8 by
about 6 MHz, and even 8 ns by 1.5 MHz, against a tenth of the ss margin of the band step of 0.23 MHz.
The sweep's timing therefore stays. Note that the 10 ns readings themselves overstate that step at
ss by about 1.5 MHz against readings at 19 ns.

What changed in the bench:

- `.options klu`. Every figure of the bench at tt is the same to ten digits (the run before
  and both runs after in the table below). Its gain is within the machine's noise here: the whole bench
  used 1434 s and 1827 s of CPU against 1517 s, and two side-by-side pairs of a 25 ns deck of the
  harness (stand-alone decks, not kept) gave 53.5 s against 46.4 s and 35.8 s against 44.7 s. On the whole top
  level it saved about a fifth.
- The sweep no longer saves `i(vctl_hold)`, which it does not read.

Considered and left out:

- Device bypass (`.options bypass=1`) cut the 25 ns deck from 47.3 s to 35.6 s, but moved the
  frequency by -1.5 MHz, which the held runs of the Kvco step cannot absorb.
- A 5 ps step would save a fifth, but it lowers every frequency by 0.068 %, runs at 42 steps a cycle,
  and did not converge at tt in the preset.
- A wait of 40 ns instead of 60 ns before the Kvco step would save 6 %, but at ff the start-up still
  rings at 40 ns, and the step ratio must hold to 0.003.

The bench's simulated time is unchanged (1000 ns). The run before is `signoff sim
signoff/clavenn.toml vco --corner tt` on the tree of commit c988dc9. The first run after at tt and
the run after at ss ran a first version that also dropped `i(vtank)` from the Kvco runs, which the
power-down operating point at the end reads, so their last line failed and their figures were taken
from the log with `vco_post.py`. The second run after at tt is the bench as it stands,
`signoff sim signoff/clavenn.toml vco --corner tt` at commit 1cd19dd.

| Row | tt before | tt after (first, second) | ss before (sign-off run of 68a3f84) | ss after (first) |
|---|---|---|---|---|
| range_low | 4.5791 GHz | 4.5791 | 4.526 | 4.5259 |
| range_high | 5.1729 GHz | 5.1729 | 5.185 | 5.1850 |
| band_overlap | 95.04 MHz | 95.04 | 71.2 | 71.21 |
| vco_band_step | 36.32 MHz | 36.32 | 42.7 | 42.67 |
| vco_kvco | 170.6295 MHz/V | 170.6295 | 147.0 | 147.0385 |
| vco_kvco_step | 0.9795 | 0.9795 | 0.981 | 0.9811 |
| vco_swing | 0.6703 V | 0.6703 | 0.580 | 0.5800 |
| vco_overstress | -0.1059 V | -0.1059 | -0.143 | -0.1428 |
| vctrl load | 0.4379 pF | 0.4379 | 0.37 | 0.3721 |
| CPU | 1516.6 s | 1434.2 s, 1827.4 s | | 1722.0 s |
