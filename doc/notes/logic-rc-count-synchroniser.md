# Logic: time-constant trim one code below the sensor's search

In the model the logic picks rtrim 12 at tt and 30 at ff at 150 MHz, where the sensor's schematic
search in the `rccal` bench picks 13 and 31. At ss both give 0.

**Cause.** The two searches count differently. The bench's search counts the logic cycles from
the edge that raises rc_start to the first edge that samples the trip high. The logic counts until
the synchronised trip is seen, which is two edges later, and its counter starts one edge after
rc_start rises, so its count is the bench's count plus one. With the same RC_TARGET of 84 the
logic accepts trips up to 83 cycles where the bench accepts 84, which is 1.2 % of the timing, or
half a trim step. At tt the code-13 trip reads 84 cycles in the bench (1.120 us), so the logic
rejects it.

| Corner | Sensor search (schematic) | Count there | Logic in the model |
|---|---|---|---|
| tt | 13 | 84 | 12 |
| ss | 0 | 83 | 0 |
| ff | 31 | 84 | 30 |

**Fix.** RC_TARGET resets to 85, the design point's 84 plus the cycle that the logic's count
carries over the bench's, so both searches accept the same trips.

Runs: `signoff sim signoff/clavenn.toml rccal --corner tt|ss|ff` at ab4c839 (schematic) and
`signoff sim signoff/clavenn.toml logic --corner tt` at 9c77630 (model).
