# Drift after calibration: references on vdd

The `drift` bench picks the band that the logic's search ends on at one extreme of temperature
and supply, finds the vctrl that holds 4.8 GHz in that band there and at the opposite extreme,
and does the same the other way round. With the oscillator's tail reference and vvar still taken
from vdd, the margin fails at every corner, in both directions.

## What failed

Schematic with wire loads, `signoff sim signoff/clavenn.toml drift --corner C` at commit 1609320.
Cold is -40 C and 1.71 V, hot is 125 C and 1.89 V. The hold level is 17/36 of the supply
(0.8075 V cold, 0.8925 V hot). Every frequency is corrected for the 4 ps step (the note on the
bench's readings).

| Figure | tt | ss | ff |
|---|---|---|---|
| Band chosen cold | 8 | 8 | 8 |
| vctrl cold (V) | 0.7696 | 0.7738 | 0.8434 |
| Same band hot (V) | 1.4441 | beyond 1.50 | 1.4678 |
| Band chosen hot | 5 | 6 | 4 |
| vctrl hot (V) | 0.7676 | 0.8415 | 0.7882 |
| Same band cold (V) | below 0.20 | 0.3264 | below 0.20 |
| drift_margin_v (V) | -0.20 | -0.20 | -0.20 |
| CPU (s) | 180 | 182 | 174 |

The review predicted about 1.28 V at 125 C and 1.40 V with the supply up for a part calibrated
cold. The bench finds 1.44 V at tt, and more than 1.50 V at ss. The other direction is as bad: a
part calibrated hot lands three bands lower (5 at tt), and cooled it needs less than 0.20 V,
because the band's tuning flattens to about 40 MHz/V below 0.3 V. The margin is reported at the
end of the reading range (-0.20 V), which is the least by which it misses.

## Cause

The tank falls about 75 MHz from cold to hot at tt (band 8 at the hold level reads 4.807 GHz cold
and 4.732 GHz hot), which is nearly twice the reach of half the window at 150 MHz/V. About half
of it is the temperature drift of the uncompensated tank and the rest the supply, which moves
vvar and the tail reference.

## Fix

The references come from the bandgap and vvar carries a temperature slope that cancels the tank's
drift (the architecture's drift after calibration). The bench is rerun once that wiring is in.
