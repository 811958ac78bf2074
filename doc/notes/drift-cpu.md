# Drift bench: CPU time

The CI budget leaves the `drift` bench about 180 s of CPU a corner. At commit 279a3da it took 311,
377 and 454 s at tt, ss and ff. Four searches of 57 ns each and four to six band decks of about
40 ns each make up the simulated time, at about 0.8 s of CPU a ns at 4 ps. The bench now runs at
5 ps and takes 278, 341 and 381 s at tt, ss and ff, so the budget is still missed.

## Results

Schematic with wire loads, `signoff sim signoff/clavenn.toml drift --corner C` at commits f18f5b3
(4 ps, ff at 9f7bd0c, both the bench of 279a3da) and 081aa2b (5 ps, the same bench as 36df816). Each cell gives the vctrl in V that holds
4.8 GHz in the band at the extreme.

| Band at extreme | tt 4 ps | tt 5 ps | ss 4 ps | ss 5 ps | ff 4 ps | ff 5 ps |
|---|---|---|---|---|---|---|
| 6 at -40 C, 1.71 V |  |  |  |  | 0.8001 | 0.8002 |
| 7 at -40 C, 1.71 V | 0.8319 | 0.8319 | 0.7655 | 0.7656 | 0.9610 | 0.9611 |
| 6 at 125 C, 1.89 V |  |  |  |  | 0.7889 | 0.7888 |
| 7 at 125 C, 1.89 V | 0.8463 | 0.8462 | 0.8149 | 0.8146 | 0.9514 | 0.9513 |
| 6 at -40 C, 1.89 V |  |  |  |  | 0.8032 | 0.8032 |
| 7 at -40 C, 1.89 V | 0.8331 | 0.8331 | 0.7593 | 0.7594 |  |  |
| 8 at -40 C, 1.89 V |  |  | 0.9854 | 0.9856 |  |  |
| 6 at 125 C, 1.71 V |  |  |  |  | 0.7588 | 0.7588 |
| 7 at 125 C, 1.71 V | 0.8183 | 0.8184 | 0.7951 | 0.7951 |  |  |
| 8 at 125 C, 1.71 V |  |  | 1.1499 | 1.1497 |  |  |
| drift_margin_v (V) | 0.418 | 0.418 | 0.150 | 0.150 | 0.339 | 0.339 |
| CPU (s) | 311 | 278 | 377 | 341 | 454 | 381 |

Every search read the same bands with the same counts at both steps, including the near tie at
ss, -40 C and 1.89 V (counts 2055 and 2042, band 8). The 4 ps bench on the tree of 970d5e2, with
the mid-supply node's capacitors of 7d23c81, gave the same figures at ff within 0.1 mV in 431 s.

## Attempts

1. A 5 ps step with the bench's trapezoidal correction (commit 081aa2b). The search's readings
   agree with 4 ps within 0.1 MHz once mapped back, and the lock voltages within 0.3 mV. The CPU
   fell by 10 to 16 %, not the 20 % of the step count, because each step takes more Newton
   iterations.
2. The lock voltage of the searched band read in the search's own transient, 10 ns after vctrl
   moved to its estimate (20 ns where the band changed), on the tree of 970d5e2 at 5 ps and not
   kept. At tt the decks read band 7 1.2 to 1.5 MHz low and gave 0.8417 and 0.8564 V at -40 C and
   1.71 V and at 125 C and 1.89 V, 10 mV above the fresh decks. The search's switches pull the
   oscillator's mid-supply node down from 0.864 V at 20 ns to 0.708 V at 30 ns, and it was back
   to only 0.794 V at 77 ns (a time constant of about 55 ns). The tank reads low until the node
   settles, so a reading in the same transient would have to wait far longer than a fresh deck.
3. A 6 ps step (commit f534e4f, undone in 36df816). At tt it took 258 s with every lock voltage
   within 0.2 mV of 4 ps (run on the tree of 081aa2b with the step changed), and at ss 300 s
   within 0.5 mV, band 8 again at the near tie. At ff, in the deck of band 6 at 125 C and 1.89 V
   (rerun with the mid-supply node held after its false root), ngspice's meas read the first
   level at 4.787270 GHz and the waveform's edges at 4.787561 GHz (both before the step's
   correction), 6e-5 apart against the bench's 1e-5, and the bench stopped.

The neighbour read of attempt 9 in the note on the drift bench's readings was not tried again.
The counts of the two bracketing bands lie within one count of a tie at three extremes: 2055 and
2042 at ss, -40 C and 1.89 V, 2054 and 2043 at ff, 125 C and 1.89 V, and 2053 and 2042 at ff,
-40 C and 1.89 V. The search's own readings are taken while the mid-supply node recovers
(attempt 2), so only the whole search gives its pick at such a tie, and those extremes would run
it after the check as well. The check could save about 65 s at tt only.

## What is left

- The mid-supply node's recovery after a band switch belongs to the oscillator. Once it settles
  within a few ns, the lock voltages can be read in the search's transient and the neighbour
  check becomes safe, which together should bring the bench near 180 s.
- A band deck whose operating point finds the node's false root runs twice, transient and all.
  At ff that happens to band 6 at 125 C and 1.89 V at every step, about 30 s. Stopping such a
  deck after its operating point would save that.
- The ss run of the 4 ps bench on the tree of 970d5e2 stopped at the search at 125 C and 1.71 V,
  where ngspice's meas read band 6 at 4.830600 GHz and the waveform's edges 4.830418 GHz, 4e-5
  apart against the bench's 1e-5. From commit 081aa2b the search's readings are checked to 1e-4,
  because the replay of the search's trials checks every decision that the deck took on its own
  reading. The band decks still check theirs to 1e-5, which the 6 ps run missed (attempt 3).
  Where the two part, the cause is not traced.
