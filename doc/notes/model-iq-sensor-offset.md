# Model: I/Q sensor offset and the swapped decisions

The trim search takes four pairs of decisions, one of each pair with the comparator's inputs
swapped (and read inverted), and clears the trial bit when more than four of the eight say
"above". In the model the comparator has a fixed offset and no noise. For an error e and an offset
o, the plain decision is (e + o > 0) and the swapped one, read inverted, is (e >= o). The sum is
then 8 for e > |o|, 0 for e < -|o| and exactly 4 in between, and a tie keeps the bit. The search
therefore ends on the largest code whose error is at most |o|, so the offset is bounded rather
than cancelled.

**Cause.** Summing the two halves of a pair cancels an offset only where the decisions are
averaged over noise. A noiseless comparator inside its offset gives a tie, not a zero.

**Fix in the bench.** The testbench accepts a final code whose error is at most the model's offset
(0.3 % of duty, 0.6 degrees) while the next code's error is at least minus that offset. A search
that drops the inversion of the swapped decisions ends on code 7 with 2.6 to 4.8 % of duty error
and fails at every corner (tried in a scratch copy of 984efdc, whose logic is that of e80c749).
The logic is unchanged. Whether the sensor's comparator has enough noise for the pairs to average
is for the sensor's own bench to show. Run: `signoff sim signoff/clavenn.toml logic --corner tt
--out build/runs/model_logic` at e80c749 (model figures).
