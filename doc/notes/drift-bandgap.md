# Drift after calibration with the bandgap

With the oscillator's loop reference and vvar taken from the bandgap in the bias block, and vvar
falling with temperature, the lock voltage of the 4.8 GHz band moves by tens of mV over the whole
range of temperature and supply, against about 0.7 V with the references on vdd (the note on the
drift with the references on vdd). The row is met at every corner.

## Results

Schematic with wire loads, `signoff sim signoff/clavenn.toml drift --corner C` at commit f18f5b3
(tt and ss) and 9f7bd0c (ff, the same bench with a comment changed). Cold is -40 C, hot is 125 C, low and high are 1.71 and 1.89 V. Each cell gives the band that the
extreme's calibration chose and its vctrl there, then that band's vctrl at the diagonally opposite
extreme.

| Calibrated at | tt | ss | ff |
|---|---|---|---|
| -40 C, 1.71 V | 7: 0.8319, 0.8463 | 7: 0.7655, 0.8149 | 6: 0.8001, 0.7889 |
| 125 C, 1.89 V | 7: 0.8463, 0.8319 | 7: 0.8149, 0.7655 | 7: 0.9514, 0.9610 |
| -40 C, 1.89 V | 7: 0.8331, 0.8183 | 8: 0.9854, 1.1499 | 6: 0.8032, 0.7588 |
| 125 C, 1.71 V | 7: 0.8183, 0.8331 | 7: 0.7951, 0.7593 | 6: 0.7588, 0.8032 |
| drift_margin_v (V) | 0.418 | 0.150 | 0.339 |
| CPU (s) | 311 | 377 | 454 |

## The two diagonals

The residuals of temperature and supply do not add from corner to corner. At tt, band 7 moves
-14 mV from cold to hot at 1.71 V and +28 mV from 1.71 to 1.89 V when hot, which would give
-42 mV from cold and high to hot and low. It moves -15 mV there, because at -40 C the supply
moves it only 1 mV (the `drift` bench at commit cb7ead2, which read 125 C and 1.71 V for that
split, and at f18f5b3). The bench therefore runs both diagonals, both ways.
At ss the other diagonal binds: a part calibrated cold and high lands in the band above (8),
whose tuning flattens above 1 V, and needs 1.15 V hot and low. That choice lies one count from a
tie (counts 2055 and 2042), so a part at ss may pick either band 7 or 8 there.

## CPU

The harness costs about 0.75 s of CPU a simulated ns with the bandgap at 4 ps, against 0.5 s
before. With the logic's whole search at every extreme the bench takes the CPU in the table,
against the 3 minutes a corner that the CI budget leaves it. The four searches are about 200 s
of it. At ff the deck of band 6 at 125 C and 1.89 V runs twice, because its first operating point
finds the false root of the oscillator's mid-supply node (the note on the drift bench's
readings). The bench now runs at a longer step with the same figures (the note on the drift
bench's CPU time).
