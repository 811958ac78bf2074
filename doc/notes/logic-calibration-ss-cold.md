# Calibration at ss and -40 C: the band below the target cannot reach it

The held-code bench fits the model at ss, 1.71 V and passives high at both ends of the temperature
range and calibrates it from cold start at 147 to 153 MHz in 0.5 MHz steps. At -40 C the real
logic ends in FAIL at 147.5, 150.0 and 151.0 MHz (pump code left at 16, no lock). Of the ten
references that lock, four write the clamp of 31 or one below it (148.0, 148.5, 152.0 and 153.0
MHz) and lock at 0.66 to 0.84 V, where the fitted gain is 50 to 110 MHz/V.

## Cause

At -40 C and 1.71 V every band's tuning curve flattens above the middle hold. Between the holds
the fitted curves read:

| Band | 0.617 V | 0.807 V | 0.996 V | Below / above the middle (MHz) |
|---|---|---|---|---|
| 8, -40 C | 4775.3 | 4792.8 | 4796.1 | 17.6 / 3.2 |
| 8, 125 C | 4744.4 | 4780.2 | 4802.2 | 35.8 / 22.0 |

The gain count between the outer holds is 18 to 20 at -40 C against 49 to 51 at 125 C. The
pump-code datapath fits a parabola through the three counts and takes a target above the middle
count as within reach only if 32 |E| <= 36 D - 81 |C| (D = H - L, C = H + L - 2 M, E = target - M).
With the curve bent this hard, |C| is 0.6 to 0.7 of D, so the right side is negative and every
target above the middle count fails:

| Reference (MHz) | Band | Middle count less target (MHz) | Below / above the middle (MHz) | Band reaches the target at 0.996 V |
|---|---|---|---|---|
| 147.5 | 10 | -1.2 | 18.3 / 4.6 | yes |
| 150.0 | 8 | -7.2 | 17.6 / 3.2 | no |
| 151.0 | 7 | -3.9 | 18.0 / 3.2 | no |

The band-choice rule (see the note on keeping the lock level off the flat top) takes the band
below the target when it is under a third of the band step away, which assumes the curve rises
above the middle hold about as much as below it. At 150 and 151 MHz the band taken cannot reach
the target inside the window, so the refusal is right there; at 147.5 MHz band 10 would lock near
0.9 V, but the reach test refuses it too.

## Fix (not made)

Either the band choice must judge the band below the target by its own reach (the upper count
against the target) and the reach test must follow a curve that bends this hard, or the varactor
bias must keep the knee of the curve above the window at -40 C and ss. Neither is
made yet. Until then the rows `bandwidth_low_temp_ends` and the held-code rows cannot be measured
at ss.

The references that do lock give the bench's other figures, which signoff drops because the bench
exits with the failure (model, from its log): calibrated and run at -40 C the bandwidth is 2.05 to
5.83 MHz with 2.16 dB of peaking, the low end at 148.5 MHz (band 9, code 31, 0.842 V, 50.6 MHz/V).

Run: `signoff sim signoff/clavenn.toml held --corner ss` on the schematic block decks (model), at
84996a6.
